"""The checks of .ci/run, called as functions (`source .ci/run` runs nothing) with PATH, PDK_ROOT
and FLOW_HOME pointing at temp dirs of stub programs and empty files. apt-get and id are stubs
here: these tests never run the real apt-get."""
import os
import shutil
import time
from pathlib import Path

import pytest

from zucas import guard

ROOT = Path(__file__).resolve().parent.parent
CI = ROOT / ".ci" / "run"
BASH = shutil.which("bash")
# system programs the functions and the stubs use besides the tools checked
UTILS = ("awk", "tr", "cat", "head", "readlink", "chmod", "rm", "touch", "flock", "wc")


# Hang guard of one bash run of these tests (stub programs only): CPU time (user + system)
# measured at aab7be4 with /usr/bin/time -f "%U %S %e" bash -c "source .ci/run; echo $TOOLS",
# 0.00 s; with scripts/guard_times.py on this file's tests, 0.03 s at most.
CI_S = 5.0


def run(body, path, env=None, cwd=ROOT):
    """`source .ci/run; <body>` in bash with PATH = path (a list of dirs), under a hang guard."""
    e = {"PATH": os.pathsep.join(str(p) for p in path), "HOME": str(cwd)}
    e.update(env or {})
    return guard.run([BASH, "-c", f"source {CI}; {body}"],
                     guard.Guard(f"bash: source .ci/run; {body[:60]}", 1, "runs", CI_S, 0),
                     env=e, cwd=cwd, capture_output=True, text=True)


def ci_var(name):
    r = run(f'echo "${name}"', [])
    assert r.returncode == 0, r.stderr
    return r.stdout.split()


def stub(d, name, script="exit 0"):
    d.mkdir(parents=True, exist_ok=True)
    p = d / name
    p.write_text("#!/bin/sh\n" + script + "\n")
    p.chmod(0o755)
    return p


def utils_dir(tmp_path):
    d = tmp_path / "utils"
    d.mkdir(exist_ok=True)
    for u in UTILS:
        real = shutil.which(u)
        assert real, f"{u} is not on PATH: this test cannot run"
        if not (d / u).exists():
            (d / u).symlink_to(real)
    return d


def tools_dir(tmp_path, without=()):
    d = tmp_path / "tools"
    for t in ci_var("TOOLS"):
        if t not in without:
            stub(d, t)
    d.mkdir(exist_ok=True)
    return d


def test_sourcing_runs_nothing(tmp_path):
    marker = tmp_path / "apt-ran"
    d = tools_dir(tmp_path)
    stub(d, "apt-get", f"touch {marker}")
    stub(d, "make", f"touch {marker}")
    r = run("echo sourced", [d, utils_dir(tmp_path)])
    assert r.returncode == 0 and r.stdout == "sourced\n", r.stdout + r.stderr
    assert not marker.exists()


def test_tool_list_holds_what_the_project_runs():
    assert set(ci_var("TOOLS")) >= {"magic", "netgen", "klayout", "ngspice", "openroad", "sta",
                                    "iverilog", "vvp", "python3", "make", "patch", "git"}
    assert set(ci_var("DEBIAN_PACKAGES")) >= {"iverilog", "make", "patch", "git"}


def test_check_tools_passes_with_every_tool(tmp_path):
    r = run("check_tools && echo ok", [tools_dir(tmp_path)])
    assert r.returncode == 0 and r.stdout.strip() == "ok", r.stdout + r.stderr


@pytest.mark.parametrize("tool", ci_var("TOOLS"))
def test_check_tools_fails_naming_a_missing_tool(tmp_path, tool):
    r = run("check_tools; echo reached", [tools_dir(tmp_path, without=(tool,))])
    assert r.returncode == 1 and "reached" not in r.stdout
    assert r.stdout.strip() == f"CI FAIL: not on PATH: {tool}"


def test_check_tools_names_magic_and_vvp_together(tmp_path):
    r = run("check_tools", [tools_dir(tmp_path, without=("magic", "vvp"))])
    assert r.returncode == 1 and r.stdout.strip() == "CI FAIL: not on PATH: magic vvp"


def fake_kit(tmp_path):
    pdk, flow = tmp_path / "pdk", tmp_path / "flow"
    for f in ci_var("KIT_FILES"):
        (pdk / "sky130A" / f).parent.mkdir(parents=True, exist_ok=True)
        (pdk / "sky130A" / f).write_text("")
    for f in ci_var("FLOW_FILES"):
        (flow / f).parent.mkdir(parents=True, exist_ok=True)
        (flow / f).write_text("")
    return pdk, flow


def test_kit_list_holds_what_the_project_reads():
    assert set(ci_var("KIT_FILES")) >= {
        "libs.tech/combined/sky130.lib.spice", "libs.tech/netgen/sky130A_setup.tcl",
        "libs.tech/magic/sky130A.magicrc", "libs.tech/magic/sky130A.tech",
        "libs.tech/klayout/drc/sky130A_mr.drc",
        "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre",
        "libs.tech/openlane/rules.openrcx.sky130A.max.calibre",
        "libs.tech/openlane/rules.openrcx.sky130A.min.calibre"}
    assert "util/def2stream.py" in ci_var("FLOW_FILES")


def test_check_kit_passes_on_a_complete_kit(tmp_path):
    pdk, flow = fake_kit(tmp_path)
    r = run("check_kit && echo ok", [], {"PDK_ROOT": str(pdk), "FLOW_HOME": str(flow)})
    assert r.returncode == 0 and r.stdout.strip() == "ok", r.stdout + r.stderr


@pytest.mark.parametrize("where,f", [("kit", f) for f in ci_var("KIT_FILES")] +
                         [("flow", f) for f in ci_var("FLOW_FILES")])
def test_check_kit_fails_naming_a_missing_file(tmp_path, where, f):
    pdk, flow = fake_kit(tmp_path)
    (pdk / "sky130A" / f if where == "kit" else flow / f).unlink()
    r = run("check_kit; echo reached", [], {"PDK_ROOT": str(pdk), "FLOW_HOME": str(flow)})
    name = f"$PDK_ROOT/sky130A/{f}" if where == "kit" else f"$FLOW_HOME/{f}"
    assert r.returncode == 1 and r.stdout.strip() == f"CI FAIL: missing: {name}"


def test_check_kit_fails_without_pdk_root_or_flow_home_or_on_another_kit(tmp_path):
    pdk, flow = fake_kit(tmp_path)
    r = run("check_kit", [], {"FLOW_HOME": str(flow)})
    assert r.returncode == 1 and "PDK_ROOT is not set" in r.stdout
    r = run("check_kit", [], {"PDK_ROOT": str(pdk)})
    assert r.returncode == 1 and "FLOW_HOME is not set" in r.stdout
    (pdk / "sky130A").rename(pdk / "nokit")
    r = run("check_kit", [], {"PDK_ROOT": str(pdk), "FLOW_HOME": str(flow)})
    assert r.returncode == 1 and "no sky130A kit under PDK_ROOT" in r.stdout


PY_STUB = 'case "$2" in *version_info*) echo {v};; *) exit {imp};; esac'


@pytest.mark.parametrize("version,imp,ok", [("3.11", 0, True), ("3.13", 0, False),
                                            ("3.10", 0, False), ("3.11", 1, False)])
def test_check_python(tmp_path, version, imp, ok):
    d = tmp_path / "py"
    stub(d, "python3", PY_STUB.format(v=version, imp=imp))
    r = run("check_python && echo ok", [d])
    if ok:
        assert r.returncode == 0 and r.stdout.strip() == "ok", r.stdout + r.stderr
    else:
        assert r.returncode == 1 and r.stdout.startswith("CI FAIL: python3")
        assert (f"is {version}, not 3.11" if version != "3.11" else "no venv") in r.stdout


@pytest.mark.parametrize("where,ok", [("own", True), ("machine", False), ("crash", False)])
def test_check_venv_klayout(tmp_path, where, ok):
    venv = (tmp_path / "venv").resolve()
    script = {"own": f"echo {venv}/lib/python3.11/site-packages/klayout/db/__init__.py",
              "machine": f"echo {tmp_path.resolve()}/machine/site-packages/klayout/db/__init__.py",
              "crash": "echo ModuleNotFoundError: No module named klayout; exit 1"}[where]
    stub(venv / "bin", "python", script)
    r = run(f"check_venv_klayout {venv} && echo ok", [utils_dir(tmp_path)])
    if ok:
        assert r.returncode == 0 and r.stdout.strip().endswith("ok"), r.stdout + r.stderr
    else:
        assert r.returncode == 1 and r.stdout.startswith("CI FAIL: the venv")


def test_check_venv_klayout_fails_without_a_venv(tmp_path):
    r = run(f"check_venv_klayout {tmp_path / 'none'}", [utils_dir(tmp_path)])
    assert r.returncode == 1 and "no venv at" in r.stdout


def install(tmp_path):
    """install_debian_packages with the apt lock in tmp_path (not the machine's /var/lock)."""
    return f"APT_LOCK={tmp_path / 'apt.lock'}; install_debian_packages"


def apt_env(tmp_path, sim_output="", install=""):
    """Stubs: id (root), apt-get (logs its calls; `-s` prints sim_output; an install runs
    `install`), the tools in a dir behind an empty dir `front` that an install may write to."""
    log = tmp_path / "apt.log"
    front, stubs = tmp_path / "front", tmp_path / "stubs"
    front.mkdir()
    stub(stubs, "id", "echo 0")
    stub(stubs, "apt-get", f'echo "$*" >> {log}\n'
         f'case "$*" in *" -s "*) printf "{sim_output}";; update) ;; *) {install or ":"};; esac')
    return [front, stubs, tools_dir(tmp_path), utils_dir(tmp_path)], log, front


def test_install_runs_update_then_install_without_upgrades(tmp_path):
    path, log, _ = apt_env(tmp_path)
    r = run(install(tmp_path) + " && echo ok", path)
    assert r.returncode == 0 and r.stdout.strip().endswith("ok"), r.stdout + r.stderr
    calls = log.read_text().splitlines()
    pk = " ".join(ci_var("DEBIAN_PACKAGES"))
    assert calls == ["update",
                     f"install -s -y --no-install-recommends --no-upgrade {pk}",
                     f"install -y --no-install-recommends --no-upgrade {pk}"]


def test_install_refuses_when_apt_would_remove_a_package(tmp_path):
    path, log, _ = apt_env(tmp_path, sim_output="Remv python3-distutils [3.11.2-3]\\n")
    r = run(install(tmp_path), path)
    assert r.returncode == 1 and "would remove: python3-distutils" in r.stdout
    assert len(log.read_text().splitlines()) == 2          # update and the simulation only


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "magic"])
def test_install_fails_when_apt_takes_the_place_of_a_tool(tmp_path, tool):
    front = tmp_path / "front"
    path, _, _ = apt_env(tmp_path, install=f": > {front}/{tool}; chmod 755 {front}/{tool}")
    r = run(install(tmp_path), path)
    assert r.returncode == 1 and r.stdout.strip().startswith(f"CI FAIL: apt changed the {tool}")


def test_install_fails_when_a_tool_vanishes(tmp_path):
    path, _, _ = apt_env(tmp_path, install=f"rm {tmp_path}/tools/vvp")
    r = run(install(tmp_path), path)
    assert r.returncode == 1 and "apt changed the vvp" in r.stdout


def test_install_needs_root(tmp_path):
    path, log, _ = apt_env(tmp_path)
    stub(tmp_path / "stubs", "id", "echo 1000")
    r = run(install(tmp_path), path)
    assert r.returncode == 1 and "apt-get needs root" in r.stdout and not log.exists()


def test_apt_lock_guard_is_eight_times_the_apt_steps_bound(tmp_path):
    r = run('echo "$(apt_guard_s) $APT_BASE_S $APT_PACKAGE_S $APT_LOCK"', [utils_dir(tmp_path)])
    g, base, pkg, lock = r.stdout.split()
    n = len(ci_var("DEBIAN_PACKAGES"))
    assert int(g) == 8 * (int(base) + n * int(pkg)) == 8 * (30 + 4 * 15)
    assert lock == "/var/lock/zucas-ci-apt.lock"


def test_a_second_run_waits_for_the_first_runs_apt_lock(tmp_path):
    """Two CI runs side by side: the second's apt steps wait for the first's lock (here held
    by this test for 1 s), then run and pass."""
    import fcntl
    import threading
    path, log, _ = apt_env(tmp_path)
    f = open(tmp_path / "apt.lock", "w")
    fcntl.flock(f, fcntl.LOCK_EX)
    threading.Timer(1.0, lambda: (fcntl.flock(f, fcntl.LOCK_UN), f.close())).start()
    t0 = time.monotonic()
    r = run(install(tmp_path) + " && echo ok", path)
    assert r.returncode == 0 and r.stdout.strip().endswith("ok"), r.stdout + r.stderr
    assert time.monotonic() - t0 >= 0.9, "the apt steps did not wait for the lock"
    assert len(log.read_text().splitlines()) == 3


def test_a_lock_held_past_the_guard_could_not_run(tmp_path):
    """The lock held for the whole run, with the guard's figures set to 0 after sourcing (as
    monkeypatch sets a module's): the run fails naming the guard, and apt-get never runs."""
    import fcntl
    path, log, _ = apt_env(tmp_path)
    with open(tmp_path / "apt.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        r = run(f"APT_BASE_S=0; APT_PACKAGE_S=0; {install(tmp_path)}", path)
    assert r.returncode == 1 and "could not run: apt-get" in r.stdout, r.stdout
    assert "hang guard of 0 s" in r.stdout and not log.exists()


def test_a_missing_flock_could_not_run(tmp_path):
    path, log, _ = apt_env(tmp_path)
    bare = tmp_path / "bare"
    bare.mkdir()
    for u in UTILS:
        if u != "flock":
            (bare / u).symlink_to(shutil.which(u))
    path = [p for p in path if p != utils_dir(tmp_path)] + [bare]
    r = run(install(tmp_path), path)
    assert r.returncode == 1 and "flock is not on PATH" in r.stdout and not log.exists()


def test_stage_times_are_printed_with_each_test_group(tmp_path):
    """stage_done records a stage's wall time; print_stage_times prints each stage and each
    pytest group's time from build/test/group-<k>.seconds (written by `make test`)."""
    (tmp_path / "build" / "test").mkdir(parents=True)
    (tmp_path / "build" / "test" / "group-1.seconds").write_text("12\n")
    (tmp_path / "build" / "test" / "group-2.seconds").write_text("345\n")
    body = ('t=$(( $(date +%s) - 7 )); stage_done install "$t"; stage_done library "$(date +%s)"; '
            'print_stage_times')
    r = run(body, [utils_dir(tmp_path), "/usr/bin", "/bin"], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    rows = {l.split()[0]: int(l.split()[1]) for l in r.stdout.splitlines()[1:]}
    assert r.stdout.splitlines()[0] == "==== wall time by stage (s)"
    assert 7 <= rows["install"] <= 9 and rows["library"] <= 1, rows
    assert rows["test-group-1"] == 12 and rows["test-group-2"] == 345, rows


def test_a_failure_after_a_stage_prints_the_times_so_far(tmp_path):
    r = run('stage_done install "$(date +%s)"; fail "broken"', [utils_dir(tmp_path), "/usr/bin", "/bin"],
            cwd=tmp_path)
    assert r.returncode == 1
    lines = r.stdout.splitlines()
    assert lines[0] == "==== wall time by stage (s)" and lines[1].split()[0] == "install"
    assert lines[-1] == "CI FAIL: broken"


def test_the_run_id_is_exported_before_make_library():
    """The tests read the Liberty regeneration of `make library` only in the same run: main
    exports one ZUCAS_RUN_ID before it runs make library and make test."""
    text = CI.read_text()
    main = text[text.index("main() {"):]
    assert 'ZUCAS_RUN_ID="ci-$start-$$"' in main
    assert main.index("export ZUCAS_RUN_ID") < main.index("make library") < main.index("make test")
