"""Helpers the tests share: a tool or kit file that is missing fails the test, never skips it."""
import shutil

from zucas import kit


def need(tool):
    exe = shutil.which(tool)
    assert exe, f"{tool} is not on PATH: this test cannot run, and that is a failure"
    return exe


def magicrc():
    rc = kit.pdk_root(AssertionError) / kit.KIT / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"missing {rc}"
    return rc
