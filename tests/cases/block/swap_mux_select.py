# DELIBERATE TEST BUG: exchanges the S and S_N connections of one mux cell (the dcvs_mux2_1
# instance u_mux2) in a COPY of the block's generated structural Verilog, before placement,
# for tests/test_block_extsim.py: the block placed and routed from it computes
# y[2] = sel ? a[2] : s[2], and its extracted simulation, judged against the UNPATCHED
# block's Verilog model, must fail. Never used by the product.
import importlib.util
from pathlib import Path

INSTANCE, PIN1, PIN2 = "u_mux2", "S", "S_N"


def apply(text: str) -> str:
    spec = importlib.util.spec_from_file_location(
        "swap_nets", Path(__file__).with_name("swap_nets.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.apply(text, INSTANCE, PIN1, PIN2)
