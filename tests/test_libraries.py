"""Library comparison scripts of SKY130"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "characterisation" / "libraries-sky130"
LOG = "gain_db             =  1.814962e+01\nbw_hz               =  7.232363e+08\nbw_mhz = 7.232363e+02\n"
SEGMENT_LOG = "r_ohm = 6.543392e+03\nc_end_ff            =  2.186916e+00\n"
NETLIST = """* driver, a stand-in for the extracted one
.subckt driver inp inn outp outn vcm ibias vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.18
X1 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=27.205
X2 inn outn sky130_fd_pr__cap_mim_m3_1 l=2.07 w=2.07
.ends
"""

# A stand-in for ngspice: it counts the runs going on, fails the cases named in STUB_FAIL and prints STUB_LOG
STUB = """#!/bin/sh
mkdir "$STUB_RUNNING/$$"
ls "$STUB_RUNNING" | wc -l >> "$STUB_COUNTS"
sleep 0.1
rmdir "$STUB_RUNNING/$$"
case " ${STUB_FAIL:-} " in *" $(basename "$PWD") "*) exit 3 ;; esac
cat "$STUB_LOG"
exit "${STUB_EXIT:-0}"
"""

# The subcircuits that make-swaps.sh takes, as (file under sky130A, name)
BLOCKS = [
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice", "sky130_fd_pr__nfet_01v8"),
    ("libs.tech/combined/continuous/models_fet.spice", "sky130_fd_pr__nfet_01v8"),
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_1p41.model.spice", "sky130_fd_pr__res_high_po_1p41"),
    ("libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice", "sky130_fd_pr__res_high_po_1p41"),
    ("libs.tech/combined/continuous/models_resistors.spice", "sky130_fd_pr__res_high_po"),
    ("libs.tech/combined/continuous/models_capacitors.spice", "sky130_fd_pr__model__parasitic__cap_p2ps"),
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice", "sky130_fd_pr__cap_mim_m3_1"),
    ("libs.tech/combined/continuous/models_capacitors.spice", "sky130_fd_pr__cap_mim_m3_1"),
]

# Other lines that make-swaps.sh takes, as (file under sky130A, line)
LINES = [
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice", ".param vth0_slope=0.001"),
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice", ".param toxe_slope=0.003"),
    ("libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice", "+ sky130_fd_pr__res_high_po__var_mult = 0.0"),
    ("libs.tech/combined/continuous/models_resistors.spice", ".param tc1sky130_fd_pr__res_generic_pobody= 0.5e-3"),
    ("libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice", ".param tc1rm3= 3.4e-3"),
]
PARAMETERS = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global"]
SWAPS = ["nfet-from-ngspice", "nfet-from-combined", "nfet-nrd0-from-combined", "res-from-ngspice",
         "res-from-combined", "mim-from-ngspice", "mim-from-combined"]


def made_up_kit(root):
    """A kit folder that holds every file and block the scripts read, each a few lines long."""
    kit = root / "sky130A"
    texts = {}
    for path, line in LINES:
        texts.setdefault(path, []).append(line)
    for path, name in BLOCKS:
        body = "+ nrd = {0.14/w} nrs = {0.14/w}" if path.endswith("models_fet.spice") else "r0 a b 1k"
        texts.setdefault(path, []).extend([f".subckt {name} a b", body, f".ends {name}"])
    for name in PARAMETERS:
        texts[f"libs.tech/combined/continuous/{name}.spice"] = [".param sw_made_up = 0"]
    for library in ("combined", "ngspice"):
        texts[f"libs.tech/{library}/sky130.lib.spice"] = [".lib tt", ".endl tt"]
    for path, lines in texts.items():
        (kit / path).parent.mkdir(parents=True, exist_ok=True)
        (kit / path).write_text("\n".join(lines) + "\n")
    return root


@pytest.fixture
def bench(tmp_path):
    """A made-up kit, a stub ngspice first on PATH, a netlist and a bias file."""
    kit = made_up_kit(tmp_path / "pdk")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stub = bin_folder / "ngspice"
    stub.write_text(STUB)
    stub.chmod(0o755)
    (tmp_path / "running").mkdir()
    (tmp_path / "driver.spice").write_text(NETLIST)
    (tmp_path / "bias.spice").write_text(".param vcm = 1.2\n.param iref = 130u\n")
    (tmp_path / "ngspice.log").write_text(LOG)
    env = dict(os.environ, PDK_ROOT=str(kit), PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}",
               STUB_RUNNING=str(tmp_path / "running"), STUB_COUNTS=str(tmp_path / "counts"),
               STUB_LOG=str(tmp_path / "ngspice.log"))
    env.pop("STUB_FAIL", None)
    env.pop("STUB_EXIT", None)
    return tmp_path, env


def script(name, *arguments, env, cwd):
    done = subprocess.run(["sh", str(FOLDER / name), *map(str, arguments)], env=env, cwd=cwd,
                          capture_output=True, text=True, timeout=120)
    print(f"libraries: {name} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def run_case(folder, env, *arguments):
    return script("run-case.sh", "-n", folder / "driver.spice", "-b", folder / "bias.spice", folder / "run",
                  *arguments, env=env, cwd=folder)


def test_case_with_both_figures_passes_and_prints_them(bench):
    folder, env = bench
    done = run_case(folder, env, "combined", "combined")
    assert done.returncode == 0
    assert "combined gain_db 1.814962e+01 bw_mhz 7.232363e+02" in done.stdout
    assert (folder / "run" / "combined" / "figures").read_text() == "combined gain_db 1.814962e+01 bw_mhz 7.232363e+02\n"


def test_case_runs_one_thread_on_the_named_library(bench):
    folder, env = bench
    assert run_case(folder, env, "ngspice", "ngspice").returncode == 0
    case = folder / "run" / "ngspice"
    assert "set num_threads=1" in (case / ".spiceinit").read_text().splitlines()
    assert (case / "corner.spice").read_text().splitlines()[0] == \
        f".lib {env['PDK_ROOT']}/sky130A/libs.tech/ngspice/sky130.lib.spice tt"
    assert (case / "driver.spice").read_text() == NETLIST


@pytest.mark.parametrize("change, reason", [
    (lambda log: log.replace("bw_mhz = 7.232363e+02\n", ""), "no bw_mhz in"),
    (lambda log: log.replace("gain_db             =  1.814962e+01\n", ""), "no gain_db in"),
    (lambda log: log.replace("7.232363e+02", "7.2323O3e+02"), "bw_mhz is not a number"),
    (lambda log: log.replace("1.814962e+01", "nan"), "gain_db is not a number"),
    (lambda log: log + "bw_mhz = 7.232363e+02\n", "bw_mhz printed 2 times"),
    (lambda log: "", "no gain_db in"),
], ids=["missing_bw", "missing_gain", "garbled", "not_finite", "twice", "empty"])
def test_case_with_a_bad_log_fails_naming_the_figure(bench, change, reason):
    folder, env = bench
    (folder / "ngspice.log").write_text(change(LOG))
    done = run_case(folder, env, "combined", "combined")
    assert done.returncode != 0
    assert f"libraries: combined: {reason}" in done.stderr
    assert not (folder / "run" / "combined" / "figures").exists()


def test_case_fails_when_ngspice_fails(bench):
    folder, env = bench
    env["STUB_EXIT"] = "1"
    done = run_case(folder, env, "ngspice", "ngspice")
    assert done.returncode != 0
    assert "libraries: ngspice: ngspice failed with exit 1" in done.stderr


def test_case_without_ngspice_fails(bench):
    folder, env = bench
    # Give the script a PATH of the tools it uses, less ngspice
    tools = folder / "tools"
    tools.mkdir()
    for name in ("sh", "dirname", "rm", "mkdir", "cp", "grep", "sed", "awk", "cat", "wc"):
        (tools / name).symlink_to(shutil.which(name))
    env["PATH"] = str(tools)
    done = run_case(folder, env, "combined", "combined")
    assert done.returncode != 0
    assert "libraries: combined: ngspice is not on PATH" in done.stderr


@pytest.mark.parametrize("missing", ["driver.spice", "bias.spice"])
def test_case_without_its_netlist_or_bias_fails(bench, missing):
    folder, env = bench
    (folder / missing).unlink()
    done = run_case(folder, env, "combined", "combined")
    assert done.returncode != 0
    assert f"libraries: combined: no {'extracted netlist' if missing == 'driver.spice' else 'bias file'}" \
        in done.stderr


def test_case_of_another_library_fails(bench):
    folder, env = bench
    done = run_case(folder, env, "nokit", "nokit")
    assert done.returncode != 0
    assert "libraries: nokit: library nokit is neither combined nor ngspice" in done.stderr


def test_swap_renames_the_device_and_includes_its_file(bench):
    folder, env = bench
    swap = folder / "res.spice"
    swap.write_text(".subckt swap_res_high_po_1p41 r0 r1 b\n.ends swap_res_high_po_1p41\n")
    assert run_case(folder, env, "swapped", "combined", f"res_high_po_1p41={swap}").returncode == 0
    case = folder / "run" / "swapped"
    assert "X1 vdd outn vss swap_res_high_po_1p41 l=27.205" in (case / "driver.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8" in (case / "driver.spice").read_text()
    assert (case / "corner.spice").read_text().splitlines()[-1] == f".include {swap}"


def test_swap_of_a_device_the_netlist_lacks_fails(bench):
    folder, env = bench
    swap = folder / "pfet.spice"
    swap.write_text(".subckt swap_pfet_01v8 d g s b\n.ends swap_pfet_01v8\n")
    done = run_case(folder, env, "swapped", "combined", f"pfet_01v8={swap}")
    assert done.returncode != 0
    assert "libraries: swapped: the netlist holds no pfet_01v8" in done.stderr


def test_segment_case_reads_its_own_figures(bench):
    folder, env = bench
    (folder / "ngspice.log").write_text(SEGMENT_LOG)
    done = script("run-case.sh", "-s", folder / "run", "segment-combined", "combined", env=env, cwd=folder)
    assert done.returncode == 0
    assert "segment-combined r_ohm 6.543392e+03 c_end_ff 2.186916e+00" in done.stdout
    (folder / "ngspice.log").write_text(SEGMENT_LOG.replace("c_end_ff", "c1g_ff"))
    done = script("run-case.sh", "-s", folder / "run", "segment-ngspice", "ngspice", env=env, cwd=folder)
    assert done.returncode != 0
    assert "libraries: segment-ngspice: no c_end_ff in" in done.stderr


def run_all(folder, env):
    return script("run-all.sh", "-n", folder / "driver.spice", "-b", folder / "bias.spice", folder / "run",
                  env=env, cwd=folder)


def table(stdout):
    """The rows of run-all.sh's table as {case: (gain_db, bw_mhz)}."""
    lines = stdout.split("libraries: table\n", 1)[1].splitlines()
    assert lines[0].split() == ["case", "gain_db", "bw_mhz"]
    return {name: (gain, bandwidth) for name, gain, bandwidth in (line.split() for line in lines[1:])}


def test_all_cases_print_one_line_each_two_at_a_time(bench):
    folder, env = bench
    done = run_all(folder, env)
    assert done.returncode == 0
    rows = table(done.stdout)
    assert len(rows) == 11
    assert rows["combined"] == ("18.1496", "723.24")
    assert rows["combined+nfet+res+mim_from_ngspice"] == ("18.1496", "723.24")
    counts = [int(line) for line in (folder / "counts").read_text().split()]
    print(f"libraries: ngspice runs going on at each start: {counts}")
    assert len(counts) == 11 and max(counts) <= 2
    for swap in SWAPS:
        assert (folder / "run" / "swaps" / f"{swap}.spice").is_file()


def test_all_cases_fail_when_one_fails(bench):
    folder, env = bench
    env["STUB_FAIL"] = "ngspice+mim_from_combined"
    done = run_all(folder, env)
    assert done.returncode != 0
    rows = table(done.stdout)
    assert rows["ngspice+mim_from_combined"] == ("failed", "failed")
    assert rows["combined+nfet_nrd0"] == ("18.1496", "723.24")
    assert "libraries: failed: ngspice+mim_from_combined" in done.stderr


def test_all_cases_fail_on_a_log_without_a_figure(bench):
    folder, env = bench
    (folder / "ngspice.log").write_text(LOG.replace("bw_mhz = 7.232363e+02\n", ""))
    done = run_all(folder, env)
    assert done.returncode != 0
    assert set(table(done.stdout).values()) == {("failed", "failed")}


def test_swaps_from_a_whole_kit_pass(bench):
    folder, env = bench
    done = script("make-swaps.sh", folder / "swaps", env=env, cwd=folder)
    assert done.returncode == 0
    for swap in SWAPS:
        text = (folder / "swaps" / f"{swap}.spice").read_text()
        assert re.search(r"^\.subckt +swap_", text, re.M), swap
    assert "nrd = 0 nrs = 0" in (folder / "swaps" / "nfet-nrd0-from-combined.spice").read_text()


@pytest.mark.parametrize("path, name", BLOCKS, ids=[f"{Path(path).stem}:{name}" for path, name in BLOCKS])
def test_swaps_fail_on_a_kit_file_without_the_block(bench, path, name):
    folder, env = bench
    kit_file = Path(env["PDK_ROOT"]) / "sky130A" / path
    kept = [line for line in kit_file.read_text().splitlines() if name not in line.split()]
    kit_file.write_text("\n".join(kept) + "\n")
    done = script("make-swaps.sh", folder / "swaps", env=env, cwd=folder)
    assert done.returncode != 0
    assert f"make-swaps: {kit_file} holds no subcircuit {name}" in done.stderr


@pytest.mark.parametrize("path, line", LINES, ids=[Path(path).stem for path, _ in LINES])
def test_swaps_fail_on_a_kit_file_without_the_lines(bench, path, line):
    folder, env = bench
    kit_file = Path(env["PDK_ROOT"]) / "sky130A" / path
    kit_file.write_text(kit_file.read_text().replace(line + "\n", ""))
    done = script("make-swaps.sh", folder / "swaps", env=env, cwd=folder)
    assert done.returncode != 0
    assert f"make-swaps: {kit_file} holds no line matching" in done.stderr


def test_swaps_fail_on_a_block_cut_short(bench):
    folder, env = bench
    kit_file = Path(env["PDK_ROOT"]) / "sky130A" / BLOCKS[0][0]
    kit_file.write_text(kit_file.read_text().replace(".ends sky130_fd_pr__nfet_01v8\n", ""))
    done = script("make-swaps.sh", folder / "swaps", env=env, cwd=folder)
    assert done.returncode != 0
    assert f"make-swaps: {kit_file} never ends subcircuit sky130_fd_pr__nfet_01v8" in done.stderr


@pytest.mark.parametrize("path", sorted({path for path, _ in BLOCKS + LINES}
                                        | {f"libs.tech/combined/continuous/{name}.spice" for name in PARAMETERS}))
def test_swaps_fail_on_a_missing_kit_file(bench, path):
    folder, env = bench
    kit_file = Path(env["PDK_ROOT"]) / "sky130A" / path
    kit_file.unlink()
    done = script("make-swaps.sh", folder / "swaps", env=env, cwd=folder)
    assert done.returncode != 0
    assert f"make-swaps: no kit file {kit_file}" in done.stderr


def test_swaps_fail_without_the_default_drain_squares(bench):
    folder, env = bench
    kit_file = Path(env["PDK_ROOT"]) / "sky130A" / "libs.tech/combined/continuous/models_fet.spice"
    kit_file.write_text(kit_file.read_text().replace("nrd = {0.14/w} nrs = {0.14/w}", "nrd = 0 nrs = 0"))
    done = script("make-swaps.sh", folder / "swaps", env=env, cwd=folder)
    assert done.returncode != 0
    assert "gives nfet_01v8 no default nrd = {0.14/w} nrs = {0.14/w}" in done.stderr


def test_make_refuses_another_kit():
    done = subprocess.run(["make", "--no-print-directory", "libraries", "KIT=nokit"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(f"libraries: make libraries KIT=nokit exit {done.returncode}\n{done.stdout}{done.stderr}")
    assert done.returncode != 0
    assert "make libraries: KIT=nokit has no library comparison; only KIT=sky130 has one" in done.stderr
    assert "signoff" not in done.stdout


def test_deck_keeps_the_ac_bench():
    deck = (FOLDER / "extracted-ac.sp").read_text()
    bench = (ROOT / "benches" / "ac.sp").read_text()
    assert deck.split("* Feed the block", 1)[1] == bench.split("* Feed the block", 1)[1]


def test_committed_files_name_no_machine_path():
    for path in sorted(FOLDER.iterdir()):
        found = re.findall(r"/(?:opt|work|root|home|tmp)/", path.read_text())
        print(f"libraries: {path.name}: {len(found)} machine paths")
        assert not found, path.name
