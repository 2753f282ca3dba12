# DELIBERATE TEST BUG: swaps the nets of two pins of one instance in a COPY of the block's
# Verilog (the routed zucas_block_pwr.v for tests/test_block.py, where LVS must then fail).
# The default swaps the A and A_N inputs of u_maj1, the carry cell of bit 1.
import re


def apply(text: str, instance: str = "u_maj1", pin1: str = "A", pin2: str = "A_N") -> str:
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
