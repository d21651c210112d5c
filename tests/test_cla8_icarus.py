import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.demo.cla8 import build, verilog
from arquet.demo.icarus import MODELS, TOTAL, DemoCheckError, check, parse_output, write_vectors

CASES = ROOT / "tests" / "cases" / "cla8"
FAULT = ROOT / "tests" / "faults" / "cla8_co_swap.patch"
S0_DRIVER = "  arq_outinv_1 outinv_1 (.A(s0_n), .A_N(s0), .Y(S[0]));\n"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cla8") / "cla8.v"
    path.write_text(verilog(build()))
    return path


@pytest.fixture(scope="module")
def vector_lines(tmp_path_factory):
    path = write_vectors(tmp_path_factory.mktemp("vectors") / "cla8_vectors.txt")
    return path.read_text().splitlines(keepends=True)


def edited(path, target, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    target.write_text(text.replace(old, new))
    return target


def written(folder, lines):
    path = folder / "vectors.txt"
    path.write_text("".join(lines))
    return path


# whole runs

def generated_run(netlist, folder):
    return check(netlist, MODELS, folder)


def routed_run(netlist, folder):
    routed = edited(netlist, folder / "cla8_routed.v", ".X(CO));\n",
                    ".X(co_routed));\n  arq_buf_1 rebuffer_1 (.A(co_routed), .X(CO));\n")
    edited(routed, routed, "  wire co_single;\n", "  wire co_single;\n  wire co_routed;\n")
    edited(routed, routed, "endmodule\n", "  arq_tap_1 TAP_TAPCELL_ROW_0_0 ();\n  arq_fill_1 FILLER_0_0 ();\n"
                                          "  arq_fill_8 FILLER_0_1 ();\nendmodule\n")
    return check(routed, MODELS, folder / "run")


def without_banks_run(netlist, folder):
    path = folder / "cla8_dcvspg.v"
    path.write_text(verilog(build(banks=False)))
    return check(path, MODELS, folder / "run", banks=False)


@pytest.fixture(scope="module")
def whole_runs(netlist, tmp_path_factory):
    # run the three together, as each keeps one core busy for several seconds; all end before the first
    # test, so that no test that changes PATH can reach a run still going
    runs = (generated_run, routed_run, without_banks_run)
    with ThreadPoolExecutor(len(runs)) as pool:
        finished = {run.__name__: pool.submit(run, netlist, tmp_path_factory.mktemp(run.__name__)) for run in runs}
    return finished


def test_vector_file_holds_every_vector_once(vector_lines):
    assert vector_lines[0] == f"vectors {TOTAL}\n"
    assert len(vector_lines) == TOTAL + 1
    assert len(set(vector_lines[1:])) == TOTAL
    assert vector_lines[1 + (255 << 9 | 1 << 1)] == "ff 01 0 100\n"


def test_generated_netlist_passes(whole_runs):
    assert whole_runs["generated_run"].result() == TOTAL


def test_routed_netlist_with_taps_fills_and_buffers_passes(whole_runs):
    assert whole_runs["routed_run"].result() == TOTAL


def test_block_without_banks_passes(whole_runs):
    assert whole_runs["without_banks_run"].result() == TOTAL


def test_block_checked_as_the_other_kind_fails(netlist, tmp_path):
    with pytest.raises(DemoCheckError, match="iverilog exits with"):
        check(netlist, MODELS, tmp_path, banks=False)


# rival sums

@pytest.mark.parametrize("bank, old, new", [
    ("S_CMOS", "sum_cmos_4 (.A(a3), .B(b3),", "sum_cmos_4 (.A(a3_n), .B(b3),"),
    ("S_CMOS", ".CO_N(g3_m1_n), .S(S_CMOS[3]));", ".CO_N(g3_m1), .S(S_CMOS[3]));"),
    ("S_DCVS", ".S(S_DCVS[5]), .S_N(s_dcvs5_n));", ".S(s_dcvs5_n), .S_N(S_DCVS[5]));"),
])
def test_wrong_rival_sum_fails(netlist, tmp_path, bank, old, new):
    text = netlist.read_text()
    line = next(line for line in text.splitlines(keepends=True) if old in line)
    broken = edited(netlist, tmp_path / "cla8.v", line, line.replace(old, new))
    with pytest.raises(DemoCheckError) as caught:
        check(broken, MODELS, tmp_path / "run")
    mismatch = caught.value.mismatch
    assert mismatch is not None, caught.value
    low = f"{mismatch.expected & 255:08b}"
    assert (mismatch.dcvs if bank == "S_DCVS" else mismatch.cmos) != low
    assert (mismatch.cmos if bank == "S_DCVS" else mismatch.dcvs) == low


# unknown outputs

@pytest.mark.parametrize("change, got", [("x", "X"), ("z", "Z")])
def test_unknown_output_never_passes(netlist, tmp_path, change, got):
    new = S0_DRIVER.replace(".A_N(s0)", ".A_N(s0_n)") if change == "x" else ""
    broken = edited(netlist, tmp_path / "cla8.v", S0_DRIVER, new)
    with pytest.raises(DemoCheckError) as caught:
        check(broken, MODELS, tmp_path / "run")
    assert caught.value.mismatch.index == 0
    assert caught.value.mismatch.got == got
    assert caught.value.mismatch.bits == f"0_0000000{change}"


# vector file

@pytest.mark.parametrize("line, message", [
    ("00 01 0 01\n", "garbled vector line 4"),
    ("00 01 0 001 7\n", "garbled vector line 4"),
    ("00 01 0 0g1\n", "garbled vector line 4"),
    ("\n", "garbled vector line 4"),
    ("00 0x 0 001\n", "vector line 4 is out of order"),
    ("00 02 0 002\n", "vector line 4 is out of order"),
    ("00 01 0 002\n", "vector line 4 expects 2"),
])
def test_garbled_vector_line_fails(netlist, vector_lines, tmp_path, line, message):
    lines = vector_lines[:3] + [line] + vector_lines[4:]
    with pytest.raises(DemoCheckError, match=message):
        check(netlist, MODELS, tmp_path, written(tmp_path, lines))


def test_truncated_vector_file_fails(netlist, vector_lines, tmp_path):
    with pytest.raises(DemoCheckError, match=f"ends after 1000 of {TOTAL} vectors"):
        check(netlist, MODELS, tmp_path, written(tmp_path, vector_lines[:1001]))


def test_vector_file_cut_inside_a_line_fails(netlist, vector_lines, tmp_path):
    with pytest.raises(DemoCheckError, match="garbled vector line 1002"):
        check(netlist, MODELS, tmp_path, written(tmp_path, vector_lines[:1001] + ["07 d"]))


def test_vector_file_without_count_line_fails(netlist, vector_lines, tmp_path):
    with pytest.raises(DemoCheckError, match="does not begin with its count line"):
        check(netlist, MODELS, tmp_path, written(tmp_path, vector_lines[1:]))


def test_vector_file_with_a_smaller_count_fails(netlist, vector_lines, tmp_path):
    with pytest.raises(DemoCheckError, match=f"checked 1000 vectors, not {TOTAL}"):
        check(netlist, MODELS, tmp_path, written(tmp_path, ["vectors 1000\n"] + vector_lines[1:1001]))


def test_vector_file_longer_than_its_count_fails(netlist, vector_lines, tmp_path):
    with pytest.raises(DemoCheckError, match="holds more than 1000 vectors"):
        check(netlist, MODELS, tmp_path, written(tmp_path, ["vectors 1000\n"] + vector_lines[1:1002]))


def test_missing_vector_file_fails(netlist, tmp_path):
    with pytest.raises(DemoCheckError, match="does not exist"):
        check(netlist, MODELS, tmp_path, tmp_path / "none.txt")


# bench output

def test_parser_reads_the_count():
    assert parse_output((CASES / "checked.txt").read_text(), 0) == TOTAL


def test_parser_gives_a_failing_rival_sum():
    with pytest.raises(DemoCheckError, match=r"255 \+ 1 \+ 0 = 256, got S_DCVS 00000000, S_CMOS 0000000x") as caught:
        parse_output((CASES / "bank_mismatch.txt").read_text(), 1)
    assert caught.value.mismatch.cmos == "0000000x"


def test_parser_gives_the_first_failing_vector():
    with pytest.raises(DemoCheckError, match=r"255 \+ 1 \+ 0 = 256, got 0") as caught:
        parse_output((CASES / "mismatch.txt").read_text(), 1)
    assert caught.value.mismatch.index == 130562


@pytest.mark.parametrize("case, status, message", [
    ("checked.txt", 1, "vvp exits with 1"),
    ("bench_error.txt", 1, "ends after 1000 of 131072 vectors"),
    ("mismatch_cut.txt", 1, "line 1 of the bench output is garbled"),
    ("mismatch_wrong_sum.txt", 1, "line 1 of the bench output is garbled"),
    ("bank_mismatch_equal.txt", 1, "line 1 of the bench output is garbled"),
    ("bank_mismatch_cut.txt", 1, "line 1 of the bench output is garbled"),
    ("fatal_unknown.txt", 1, "line 1 of the bench output is garbled"),
    ("count_garbled.txt", 0, "line 1 of the bench output is not one the bench prints"),
    ("unknown_line.txt", 0, "line 1 of the bench output is not one the bench prints"),
    ("time_alone.txt", 0, "line 1 of the bench output is not one the bench prints"),
    ("empty.txt", 0, "no count line"),
    ("count_short.txt", 0, f"checked 1000 vectors, not {TOTAL}"),
    ("count_twice.txt", 0, "2 count lines"),
])
def test_parser_rejects(case, status, message):
    with pytest.raises(DemoCheckError, match=message):
        parse_output((CASES / case).read_text(), status)


# compilation

def test_missing_tool_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DemoCheckError, match="iverilog is not on PATH"):
        check(netlist, MODELS, tmp_path)


def test_compile_error_fails(netlist, tmp_path):
    broken = edited(netlist, tmp_path / "cla8.v", "arq_buf_1 buf_1", "arq_missing_1 buf_1")
    with pytest.raises(DemoCheckError, match="iverilog exits with"):
        check(broken, MODELS, tmp_path / "run")


def test_compile_warning_fails(netlist, tmp_path):
    implicit = edited(netlist, tmp_path / "cla8.v", "  wire co_single;\n", "")
    with pytest.raises(DemoCheckError, match="implicit definition of wire 'co_single'"):
        check(implicit, MODELS, tmp_path / "run")


def test_missing_model_fails(netlist, tmp_path):
    with pytest.raises(DemoCheckError, match="does not exist"):
        check(netlist, [MODELS / "arq_buf_1.v", tmp_path / "arq_none_1.v"], tmp_path)
    (tmp_path / "models").mkdir()
    with pytest.raises(DemoCheckError, match="holds no cell model"):
        check(netlist, tmp_path / "models", tmp_path)


# planted bug

@pytest.fixture(scope="module")
def co_swap_failure(tmp_path_factory):
    program = shutil.which("patch")
    if program is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path_factory.mktemp("cla8_co_swap")
    shutil.copytree(ROOT / "arquet", copy / "arquet", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "doc" / "results").mkdir(parents=True)
    shutil.copy(ROOT / "doc" / "results" / "drbuf_depth.toml", copy / "doc" / "results")
    result = subprocess.run([program, "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    # the copy must be the package that runs, not the installed project
    netlist = copy / "cla8.v"
    script = ("import sys, arquet; from arquet.demo.cla8 import build, verilog; print(arquet.__file__); "
              "open(sys.argv[1], 'w').write(verilog(build()))")
    result = subprocess.run([sys.executable, "-c", script, str(netlist)], cwd=copy, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()).is_relative_to(copy), result.stdout

    with pytest.raises(DemoCheckError) as caught:
        check(netlist, MODELS, copy / "icarus")
    return caught.value


def test_co_swap_patch_says_what_it_is():
    assert FAULT.read_text().splitlines()[0].startswith("deliberate test bug:")


def test_co_swap_fails_on_the_carry_out(co_swap_failure):
    mismatch = co_swap_failure.mismatch
    assert mismatch is not None, co_swap_failure
    assert int(mismatch.bits.replace("_", ""), 2) == mismatch.expected ^ 1 << 8


@pytest.mark.xfail(strict=True, reason="the swap inverts CO on every vector, so the first vector, 0 + 0 + 0, "
                                       "already fails, and it has no carry out")
def test_co_swap_first_failure_has_a_carry_out(co_swap_failure):
    mismatch = co_swap_failure.mismatch
    assert mismatch.a + mismatch.b + mismatch.carry_in >= 1 << 8
