"""Summary at the end of make test"""

import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PYTEST_PASSED = """\
........................................................................ [ 50%]
..........xx............................................................ [100%]
=========================== short test summary info ============================
XFAIL tests/test_rings.py::test_one_miss - a reason that names the miss
XFAIL tests/test_rings.py::test_other_miss - another reason
142 passed, 2 xfailed in 3.21s
"""

PYTEST_FAILED = """\
.......F..x [100%]
=========================== short test summary info ============================
XFAIL tests/test_rings.py::test_one_miss - a reason that names the miss
FAILED tests/test_views.py::test_broken - AssertionError
1 failed, 9 passed, 1 xfailed in 1.05s
"""

PYTEST_CRASHED = """\
.......
Fatal Python error: Segmentation fault
"""

# Print each run's stretch rows and last line as signoff does, and make two bench folders for the count
SIGNOFF = """\
#!/bin/sh
echo "signoff stub: $*"
case "$*" in
    *views=sky130-small*) echo "SIGNOFF PARTIAL driver-sky130 (not signed off): 3 passed" ;;
    *views=sky130-own*) if [ -e "$STUB/faults.missed" ]; then
                            echo "SIGNOFF FAIL driver-sky130 (not signed off): 0 passed; failed: faults; open: spec"
                            exit 1
                        fi
                        echo "SIGNOFF PARTIAL driver-sky130 (not signed off): 0 passed; open: spec, faults" ;;
    sim*) echo "offset tt: offset_mv=0.072242" ;;
    *ihp-sg13g2*) cat "$STUB/stretch-ihp-sg13g2.txt"
                  echo "SIGNOFF OPEN driver-ihp-sg13g2 (not signed off): 1 passed; open: drc" ;;
    *) mkdir -p build/signoff/driver-sky130/spec/ac/tt build/signoff/driver-sky130/spec/ac/ss
       [ -e "$STUB/signoff.broken" ] && { echo "Traceback (most recent call last):"; exit 1; }
       cat "$STUB/stretch-sky130.txt"
       echo "SIGNOFF OPEN driver-sky130 (not signed off): 6 passed; open: lvs, spec" ;;
esac
"""

# The stretch rows as the sign-off notes them: SKY130 misses cmrr_db and meets area_um2, SG13G2 measures neither
CMRR_MISSED = ("        note: stretch row cmrr_db, missed: 18.24191 dB (at least 30) at ss_hot_rhigh; "
               "6 values from 18.242 to 20.979, 6 outside\n")
AREA_MET = "        note: stretch row area_um2, met: 2669.144 um2 (at most 20000) at the bounding box of driver\n"
STRETCH = {"sky130": CMRR_MISSED + AREA_MET,
           "ihp-sg13g2": ("        note: stretch row cmrr_db, not measured: there is no [[bench]] named cmrr yet\n"
                          "        note: stretch row area_um2, not measured: layout of driver: there is no file "
                          "build/ihp-sg13g2/gds/driver.gds\n")}

# Sizing writes the recipe that the stub holds, and prints its count as annulet size does
PYTHON = """\
#!/bin/sh
case "$*" in
    "-m pytest"*) cat "$STUB/pytest.out"; exit "$(cat "$STUB/pytest.status")" ;;
    "-m annulet.cli size"*)
        echo "size: 141 simulations and 5 extractions in 206 s"
        mkdir -p build/size
        [ -e "$STUB/sized.toml" ] || exit 1
        cp "$STUB/sized.toml" build/size/driver-sky130.toml ;;
    "-m annulet.cli study"*) cat "$STUB/study.out"; exit "$(cat "$STUB/study.status")" ;;
    "-m annulet.cli mismatch --kit sky130") cat "$STUB/mismatch.out"; exit "$(cat "$STUB/mismatch.status")" ;;
    "-m annulet.cli datasheet --kit sky130 --check") cat "$STUB/datasheet.out"; exit "$(cat "$STUB/datasheet.status")" ;;
    *) echo "python stub: $*" ;;
esac
"""

DATASHEET_AGREES = "datasheet: doc/datasheet-sky130.md agrees with the run in build/signoff/driver-sky130\n"

DATASHEET_DIFFERS = ("datasheet: line 39: committed '| `driver` | 60 | 8 | 2669 | 110.8 | 60 | 96 | 3735 |', this run "
                     "'| `driver` | 60 | 8 | 2669 | 110.8 | 60 | 96 | 3736 |'\n")

RECIPE = 'kit = "sky130"\n[bias]\nvcm = 1200               # written by annulet size\n'

STUDY_PASSED = "study: 48 of 48 judged points within 1.2; 42 simulations and 1 extraction in 155 s\n"

STUDY_MISSED = """\
study: OUTSIDE k ratio 1.250, extracted at Cx = 2 Cgd, 5.01 GHz
study: 47 of 48 judged points within 1.2; 42 simulations and 1 extraction in 155 s
"""

STUDY_CRASHED = "Traceback (most recent call last):\n"

# The last lines of annulet mismatch, as it prints them after the samples' table
MISMATCH_PASSED = """\
| 40 | 17.6825 | 3.4765 | 961.22 | 1644.31 | 1 |

yield: 40 of 40 (1.000)
sigma of the gain: 0.0161 dB over 40 samples, 0.0179 dB estimated from the recipe driver-sky130.toml
remainder term: 0.0073 dB about the regression, against 0.0070 dB estimated from the loads and the input pair
mirror ratio: 0.872, inside 0.667 to 1.500
loads ratio: 0.873, inside 0.667 to 1.500
remainder ratio: 1.047, inside 0.667 to 1.500
"""

MISMATCH_SUMMARY = ("test: mismatch of sky130: yield: 40 of 40 (1.000); mirror ratio: 0.872, inside 0.667 to 1.500; "
                    "loads ratio: 0.873, inside 0.667 to 1.500; remainder ratio: 1.047, inside 0.667 to 1.500")

MISMATCH_OUTSIDE = MISMATCH_PASSED.replace("loads ratio: 0.873, inside", "loads ratio: 1.746, OUTSIDE")

MISMATCH_CRASHED = "mismatch: sample 17: no log at build/signoff/driver-sky130/spec/mismatch/tt_low_sample_17/run.log\n"



def executable(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run_script(tmp_path, pytest_out, pytest_status=0, signoff_broken=False, sized=RECIPE, study=STUDY_PASSED,
               study_status=0, mismatch=MISMATCH_PASSED, mismatch_status=0, stretch=None, pending=None,
               faults_missed=False, sheet=DATASHEET_AGREES, sheet_status=0):
    """Run a copy of scripts/test.sh with pytest, annulet and signoff stubbed; return status and lines.

    stretch replaces a kit's stretch notes, and pending the pending list's text.
    """
    project = tmp_path / "project"
    stub = tmp_path / "stub"
    (project / "scripts").mkdir(parents=True)
    (project / "signoff").mkdir()
    (project / "recipes").mkdir()
    (project / "recipes" / "driver-sky130.toml").write_text(RECIPE)
    stub.mkdir()
    if sized is not None:
        (stub / "sized.toml").write_text(sized)
    shutil.copy(ROOT / "scripts" / "test.sh", project / "scripts" / "test.sh")
    (project / "signoff" / "pending").write_text(pending if pending is not None else
                                                 (ROOT / "signoff" / "pending").read_text())
    for kit, notes in {**STRETCH, **(stretch or {})}.items():
        (stub / f"stretch-{kit}.txt").write_text(notes)
    (stub / "pytest.out").write_text(pytest_out)
    (stub / "pytest.status").write_text(f"{pytest_status}\n")
    (stub / "study.out").write_text(study)
    (stub / "study.status").write_text(f"{study_status}\n")
    (stub / "mismatch.out").write_text(mismatch)
    (stub / "mismatch.status").write_text(f"{mismatch_status}\n")
    if signoff_broken:
        (stub / "signoff.broken").write_text("")
    if faults_missed:
        (stub / "faults.missed").write_text("")
    (stub / "datasheet.out").write_text(sheet)
    (stub / "datasheet.status").write_text(f"{sheet_status}\n")
    executable(stub / "signoff", SIGNOFF)
    executable(stub / "python", PYTHON)
    env = dict(os.environ, PATH=f"{stub}{os.pathsep}{os.environ['PATH']}", STUB=str(stub),
               PYTHON=str(stub / "python"), DRAWN_KITS="sky130", KITS="sky130 ihp-sg13g2")
    done = subprocess.run(["sh", "scripts/test.sh"], cwd=project, env=env, capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout.splitlines()


def summary(lines):
    """The lines after the summary's heading, which must come after the pending list."""
    assert lines.index("test: summary") > lines.index("test: pending rows")
    return lines[lines.index("test: summary") + 1:]


def pending_rows():
    text = (ROOT / "signoff" / "pending").read_text()
    return len([line for line in text.splitlines() if line.strip() and not line.startswith("#")])


def test_summary_of_a_clean_run(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED)
    assert status == 0
    tail = summary(lines)
    assert tail[:4] == ["test: unit tests: 142 passed, 2 xfailed in 3.21s",
                        "test: listed misses: 2 xfailed",
                        "test:   tests/test_rings.py::test_one_miss",
                        "test:   tests/test_rings.py::test_other_miss"]
    assert tail[4:8] == ["test: sign-off sky130-small: SIGNOFF PARTIAL driver-sky130 (not signed off): 3 passed",
                         "test: sign-off sky130-own: SIGNOFF PARTIAL driver-sky130 (not signed off): 0 passed; "
                         "open: spec, faults",
                         "test: sign-off sky130: SIGNOFF OPEN driver-sky130 (not signed off): 6 passed; open: lvs, spec",
                         "test: sign-off ihp-sg13g2: SIGNOFF OPEN driver-ihp-sg13g2 (not signed off): 1 passed; "
                         "open: drc"]
    assert tail[8:12] == ["test: stretch row sky130 cmrr_db: missed: 18.24191 dB (at least 30) at ss_hot_rhigh; "
                          "6 values from 18.242 to 20.979, 6 outside",
                          "test: stretch row sky130 area_um2: met: 2669.144 um2 (at most 20000) at the bounding box "
                          "of driver",
                          "test: stretch row ihp-sg13g2 cmrr_db: not measured: there is no [[bench]] named cmrr yet",
                          "test: stretch row ihp-sg13g2 area_um2: not measured: layout of driver: there is no file "
                          "build/ihp-sg13g2/gds/driver.gds"]
    assert tail[12] == "test: sizing of sky130: size: 141 simulations and 5 extractions in 206 s"
    assert tail[13] == ("test: neutralization study of sky130: study: 48 of 48 judged points within 1.2; "
                        "42 simulations and 1 extraction in 155 s")
    assert tail[14] == MISMATCH_SUMMARY
    assert tail[15] == ("test: datasheet of sky130: datasheet: doc/datasheet-sky130.md agrees with the run in "
                        "build/signoff/driver-sky130")
    assert tail[16] == f"test: {pending_rows()} pending rows"
    assert tail[17] == "test: 2 bench runs in the SKY130 sign-off"
    assert tail[18].startswith("test: make test took ") and tail[18].endswith(" s")
    assert len(tail) == 19


def test_every_earlier_line_stays(tmp_path):
    _, lines = run_script(tmp_path, PYTEST_PASSED)
    for line in ("test: unit tests", "test: sizing of sky130", "test: neutralization study of sky130",
                 "test: views of sky130", "test: views of the second input-pair size",
                 "test: connectivity of the rings that hold no device", "test: geometry checks",
                 "test: views of a size of one's own",
                 "test: sign-off of the second input-pair size (drc, lvs, pex)",
                 "test: planted faults on the views of a size of one's own (spec, faults)", "test: sign-off of sky130",
                 "test: sign-off of ihp-sg13g2", "test: mismatch table of sky130", "test: datasheet of sky130",
                 "test: pending rows"):
        assert line in lines
    assert "142 passed, 2 xfailed in 3.21s" in lines
    assert "signoff stub: run signoff/driver-sky130.toml -D views=sky130-small --only drc,lvs,pex" in lines
    assert ("signoff stub: run signoff/driver-sky130.toml -D views=sky130-own --only spec,faults "
            "--out build/signoff/driver-sky130-own") in lines
    assert (ROOT / "signoff" / "pending").read_text().splitlines()[0] in lines


def test_failed_unit_test_fails_the_run(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_FAILED, pytest_status=1)
    assert status == 1
    tail = summary(lines)
    assert tail[0] == "test: unit tests: 1 failed, 9 passed, 1 xfailed in 1.05s"
    assert tail[1:3] == ["test: listed misses: 1 xfailed", "test:   tests/test_rings.py::test_one_miss"]
    assert tail[-1] == "test: FAILED"


@pytest.mark.parametrize("pytest_status", [0, 1])
def test_pytest_with_no_result_line_fails(tmp_path, pytest_status):
    status, lines = run_script(tmp_path, PYTEST_CRASHED, pytest_status)
    assert status == 1
    tail = summary(lines)
    assert tail[:2] == ["test: unit tests: no result line from pytest", "test: listed misses: 0 xfailed"]
    assert tail[-1] == "test: FAILED"


def test_sign_off_with_no_last_line_fails(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, signoff_broken=True)
    assert status == 1
    tail = summary(lines)
    assert "test: sign-off sky130: no SIGNOFF line" in tail
    assert "test: sign-off ihp-sg13g2: SIGNOFF OPEN driver-ihp-sg13g2 (not signed off): 1 passed; open: drc" in tail
    assert tail[-1] == "test: FAILED"


@pytest.mark.parametrize("sheet_status", [1, 0], ids=["differs", "no_line"])
def test_a_datasheet_that_differs_from_its_run_fails(tmp_path, sheet_status):
    # A run that prints no agreement fails even when its exit status says 0
    status, lines = run_script(tmp_path, PYTEST_PASSED, sheet=DATASHEET_DIFFERS, sheet_status=sheet_status)
    assert status == 1
    assert DATASHEET_DIFFERS.strip() in lines
    tail = summary(lines)
    assert "test: datasheet of sky130: differs from its run or could not be written" in tail
    assert tail[-1] == "test: FAILED"


def test_faults_missed_on_a_size_of_ones_own_fail_the_run(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, faults_missed=True)
    assert status == 1
    tail = summary(lines)
    assert ("test: sign-off sky130-own: SIGNOFF FAIL driver-sky130 (not signed off): 0 passed; failed: faults; "
            "open: spec") in tail
    assert tail[-1] == "test: FAILED"


@pytest.mark.parametrize("sized", [RECIPE.replace("1200", "1190"), RECIPE + "\n"], ids=["other_value", "extra_line"])
def test_sizing_that_writes_another_recipe_fails(tmp_path, sized):
    status, lines = run_script(tmp_path, PYTEST_PASSED, sized=sized)
    assert status == 1
    assert "test: sizing of sky130 wrote another recipe than recipes/driver-sky130.toml" in lines
    assert summary(lines)[-1] == "test: FAILED"


def test_sizing_that_fails_fails_the_run(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, sized=None)
    assert status == 1
    assert "test: sizing of sky130: size: 141 simulations and 5 extractions in 206 s" in lines
    assert summary(lines)[-1] == "test: FAILED"


def test_study_outside_the_factor_fails_the_run_and_names_the_point(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, study=STUDY_MISSED, study_status=1)
    assert status == 1
    tail = summary(lines)
    assert ("test: neutralization study of sky130: study: 47 of 48 judged points within 1.2; "
            "42 simulations and 1 extraction in 155 s") in tail
    assert "test:   OUTSIDE k ratio 1.250, extracted at Cx = 2 Cgd, 5.01 GHz" in tail
    assert tail[-1] == "test: FAILED"


@pytest.mark.parametrize("study_status", [0, 1])
def test_study_with_no_count_of_judged_points_fails(tmp_path, study_status):
    status, lines = run_script(tmp_path, PYTEST_PASSED, study=STUDY_CRASHED, study_status=study_status)
    assert status == 1
    assert "test: neutralization study of sky130: no count of judged points" in summary(lines)
    assert summary(lines)[-1] == "test: FAILED"


def test_mismatch_outside_the_band_fails_the_run(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, mismatch=MISMATCH_OUTSIDE, mismatch_status=1)
    assert status == 1
    assert lines.index("test: mismatch table of sky130") > lines.index("test: sign-off of ihp-sg13g2")
    tail = summary(lines)
    assert MISMATCH_SUMMARY.replace("loads ratio: 0.873, inside", "loads ratio: 1.746, OUTSIDE") in tail
    assert tail[-1] == "test: FAILED"


@pytest.mark.parametrize("line", ["yield: ", "mirror ratio: ", "loads ratio: ", "remainder ratio: "])
def test_mismatch_without_one_line_fails(tmp_path, line):
    # Drop one line from a passing run, which still exits 0, so only the summary can fail it
    kept = "".join(text for text in MISMATCH_PASSED.splitlines(keepends=True) if not text.startswith(line))
    status, lines = run_script(tmp_path, PYTEST_PASSED, mismatch=kept)
    assert status == 1
    name = line.split(":")[0]
    found = [text for text in summary(lines) if text.startswith("test: mismatch of sky130: ")]
    print(f"summary: without the {name} line: {found}")
    assert len(found) == 1 and f"no {name} line" in found[0]
    assert summary(lines)[-1] == "test: FAILED"


@pytest.mark.parametrize("mismatch_status", [0, 1])
def test_mismatch_with_no_ratio_line_fails(tmp_path, mismatch_status):
    status, lines = run_script(tmp_path, PYTEST_PASSED, mismatch=MISMATCH_CRASHED, mismatch_status=mismatch_status)
    assert status == 1
    assert ("test: mismatch of sky130: no yield line; no mirror ratio line; no loads ratio line; no remainder ratio "
            "line") in summary(lines)
    assert summary(lines)[-1] == "test: FAILED"


# Stretch rows against the pending list

def without(key):
    """The pending list's text less one row."""
    text = (ROOT / "signoff" / "pending").read_text()
    assert f"\n{key} " in text
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"{key} "))


def test_missed_stretch_row_off_the_pending_list_fails(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, pending=without("annulet:stretch:sky130:cmrr_db"))
    assert status == 1
    assert ("test: stretch row sky130 cmrr_db is not met and not on the pending list as "
            "annulet:stretch:sky130:cmrr_db") in summary(lines)
    assert summary(lines)[-1] == "test: FAILED"


def test_unmeasured_stretch_row_off_the_pending_list_fails(tmp_path):
    status, lines = run_script(tmp_path, PYTEST_PASSED, pending=without("annulet:stretch:ihp-sg13g2:area_um2"))
    assert status == 1
    assert ("test: stretch row ihp-sg13g2 area_um2 is not met and not on the pending list as "
            "annulet:stretch:ihp-sg13g2:area_um2") in summary(lines)


def test_met_stretch_row_still_on_the_pending_list_fails(tmp_path):
    met = CMRR_MISSED.replace("missed: 18.24191 dB (at least 30)", "met: 30.0 dB (at least 30)")
    status, lines = run_script(tmp_path, PYTEST_PASSED, stretch={"sky130": met + AREA_MET})
    assert status == 1
    assert ("test: stretch row sky130 cmrr_db is met but still on the pending list as "
            "annulet:stretch:sky130:cmrr_db") in summary(lines)


def test_pending_stretch_row_that_the_sign_off_does_not_report_fails(tmp_path):
    # The sign-off notes area_um2 only, so the pending cmrr_db row has nothing behind it
    status, lines = run_script(tmp_path, PYTEST_PASSED, stretch={"sky130": AREA_MET})
    assert status == 1
    assert "test: pending row annulet:stretch:sky130:cmrr_db has no stretch row in the sign-off of sky130" in \
        summary(lines)


def test_stretch_note_in_another_form_is_not_taken_for_a_row(tmp_path):
    # A note that does not name a row is no report, so the pending row still has nothing behind it
    garbled = CMRR_MISSED.replace("stretch row cmrr_db,", "stretch row: cmrr_db")
    status, lines = run_script(tmp_path, PYTEST_PASSED, stretch={"sky130": garbled + AREA_MET})
    assert status == 1
    assert "test: pending row annulet:stretch:sky130:cmrr_db has no stretch row in the sign-off of sky130" in \
        summary(lines)
