# DELIBERATE TEST BUG: swaps the nets of two pins of one instance in a COPY of the block's
# powered Verilog (zucas_and4_pwr.v), for tests/test_block.py: LVS must then fail.
# The default swaps u_and_ab's X and X_N (the two differential outputs of a&b).
import re


def apply(text: str, instance: str = "u_and_ab", pin1: str = "X", pin2: str = "X_N") -> str:
    m = re.search(rf"\b{re.escape(instance)}\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError(f"instance {instance} not found")
    body = m.group(1)
    n1 = re.search(rf"\.{pin1}\(([^)]*)\)", body)
    n2 = re.search(rf"\.{pin2}\(([^)]*)\)", body)
    if not n1 or not n2 or n1.group(1) == n2.group(1):
        raise ValueError(f"pins {pin1}/{pin2} of {instance} not found or on one net")
    new = re.sub(rf"\.{pin1}\([^)]*\)", f".{pin1}(@@1@@)", body)
    new = re.sub(rf"\.{pin2}\([^)]*\)", f".{pin2}({n1.group(1)})", new)
    new = new.replace("@@1@@", n2.group(1))
    return text[:m.start(1)] + new + text[m.end(1):]
