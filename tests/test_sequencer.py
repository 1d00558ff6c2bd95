"""Sequencer RTL in Icarus, its bank-code export and its d_cosim library in ngspice.

The clean RTL runs in the command benches sequencer_bench and sequencer_reset. Here the benches
themselves are checked against broken RTL, and the whole run's schedule against the RTL.
"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "hoyden_pa_sequencer.sv"
BANK_CODES = ROOT / "scripts" / "bank_codes.py"
SEQUENCER_BENCH = ROOT / "benches" / "sequencer.py"
REPLAY = ROOT / "tests" / "sequencer" / "replay_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
BUILD = ROOT / "build" / "test_sequencer"

CLOCK_PERIOD = 10e-9
STEP_CLOCKS = 8
WAKE_CLOCKS = 32
CELLS = 7
OUTPUTS = (["bias_en", "cell_en2", "cell_en1", "cell_en0"]
           + [f"{bank}_{cell}" for bank in ("c1", "c2") for cell in range(CELLS)])

# Mode 6 takes mode 7's codes, so that 6 and 7 swap with no code move
SHARED_CODES = ("3'd6:    return {3'd4, 3'd5};", "3'd6:    return {3'd4, 3'd6};")


def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edited_rtl(work, description, edits):
    """A copy of the RTL with each (original, replacement) edit made once."""
    text = RTL.read_text()
    for original, replacement in edits:
        if text.count(original) != 1:
            pytest.fail(f"the RTL no longer has exactly one '{original.strip()}' to edit")
        text = text.replace(original, replacement)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "hoyden_pa_sequencer.sv"
    path.write_text(f"// {description}\n" + text)
    return path


def mutant(work, description, original, replacement):
    """A copy of the RTL with one planted bug."""
    return edited_rtl(work, f"Deliberate test bug: {description}", [(original, replacement)])


def run_bench(bench, rtl, work, params=None):
    """Run benches/sequencer.py as signoff does and return its exit code, stdout and stderr."""
    command = [sys.executable, str(SEQUENCER_BENCH), bench, "--rtl", str(rtl)]
    if params is not None:
        command += ["--params", str(params)]
    run = subprocess.run(command, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(work)})
    return run.returncode, run.stdout, run.stderr


def bench_figure(bench, rtl, work):
    code, stdout, stderr = run_bench(bench, rtl, work)
    assert code == 0, stdout + stderr
    name = {"bench": "failures", "reset": "unknown_outputs"}[bench]
    match = re.fullmatch(rf"{name} = (\d+)\n", stdout)
    assert match, stdout
    return int(match.group(1))


# Logic benches

def test_figure_line_is_required():
    sequencer = load_module("sequencer_bench", SEQUENCER_BENCH)
    assert sequencer.figure_from("failures", "FAIL at 5 ns: x\nfailures = 3\n") == 3
    assert sequencer.figure_from("unknown_outputs", "unknown_outputs = 0\n") == 0
    for garbled in ["", "failures = x\n", "failures = 0\nfailures = 0\n", "failures: 0\n",
                    "failures = -1\n"]:
        with pytest.raises(sequencer.BenchError):
            sequencer.figure_from("failures", garbled)


BUGS = {
    "stall_above_target": (
        "above one unit the codes never move down, so the state can stall at (3, 7)",
        "end else if (cap_mode > target) begin",
        "end else if (1'b0) begin"),
    "weight_before_codes": (
        "the weight steps up before the codes move",
        "end else if (cell_en < cap_mode && cell_en < target) begin",
        "end else if (cell_en < target) begin"),
    "far_code_move": (
        "above one unit the codes jump straight to the target's",
        "step_codes(cap_mode + 3'd1);",
        "step_codes(target);"),
    "short_step_wait": (
        "moves 7 clocks apart",
        "STEP_WAIT = 5'd7;",
        "STEP_WAIT = 5'd6;"),
    "long_step_wait": (
        "moves 9 clocks apart",
        "STEP_WAIT = 5'd7;",
        "STEP_WAIT = 5'd8;"),
    "short_wake": (
        "first move 31 clocks after the bias",
        "WAKE_WAIT = 5'd31;",
        "WAKE_WAIT = 5'd30;"),
    "no_glitch_filter": (
        "every synchronised sample is taken",
        "if (mode_sync == mode_last)\n                target <= mode_sync;",
        "target <= mode_sync;"),
    "bias_off_with_a_cell": (
        "mode 0 turns the bias off with one cell still on",
        "            if (cell_en != 3'd0) begin\n                cell_en    <= cell_en - 3'd1;",
        "            if (cell_en > 3'd1) begin\n                cell_en    <= cell_en - 3'd1;"),
    "binary_lines": (
        "each bank's lines carry its binary count instead of a thermometer code",
        "return 7'((8'd1 << count) - 8'd1);",
        "return 7'(count);"),
    "codes_not_reset": (
        "reset leaves the codes unknown",
        "            {c1, c2}   <= bank_lines(3'd1);\n",
        ""),
}


@pytest.mark.parametrize("name", sorted(BUGS))
def test_bench_catches_bug(name):
    description, original, replacement = BUGS[name]
    work = BUILD / "bug" / name
    assert bench_figure("bench", mutant(work, description, original, replacement), work) > 0


def test_reset_test_catches_unreset_codes():
    description, original, replacement = BUGS["codes_not_reset"]
    work = BUILD / "reset_bug"
    assert bench_figure("reset", mutant(work, description, original, replacement), work) > 0


def test_shared_codes_cost_no_wait():
    # With mode 6 on mode 7's codes, the code move from mode 5 goes straight to mode 7's load,
    # which moves the model's output by more than one unit. Those checks fail by design here,
    # so every other check must pass.
    work = BUILD / "shared_codes"
    rtl = edited_rtl(work, "Mode 6 shares mode 7's codes", [SHARED_CODES])
    bench_figure("bench", rtl, work)
    log = (work / "sequencer_bench.log").read_text()
    others = [line for line in log.splitlines()
              if line.startswith("FAIL") and "output power stepped by" not in line]
    assert not others, "\n".join(others[:10])


def test_bench_catches_null_wait():
    work = BUILD / "bug" / "null_wait"
    rtl = edited_rtl(work, "Deliberate test bug: a mode that shares the applied codes still waits "
                     "8 clocks, with mode 6 on mode 7's codes",
                     [SHARED_CODES, ("if ({c1, c2} !== bank_lines(next)) begin", "if (1'b1) begin")])
    assert bench_figure("bench", rtl, work) > 0


@pytest.mark.parametrize("bench", ["bench", "reset"])
def test_bench_fails_on_compile_error(bench):
    work = BUILD / "broken" / bench
    rtl = mutant(work, "a missing semicolon", "cell_en    <= cell_en + 3'd1;", "cell_en    <= cell_en + 3'd1")
    code, stdout, stderr = run_bench(bench, rtl, work)
    assert code != 0
    assert stdout == ""
    assert "iverilog failed" in stderr


def test_bench_fails_on_cut_model_params():
    work = BUILD / "cut_params"
    work.mkdir(parents=True, exist_ok=True)
    params = work / "cut.params"
    lines = (ROOT / "model" / "hoyden_pa_model_tt.params").read_text().splitlines()
    params.write_text("\n".join(lines[:-1]) + "\n")
    code, stdout, stderr = run_bench("bench", RTL, work, params=params)
    assert code != 0
    assert stdout == ""


def test_bench_needs_a_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(SEQUENCER_BENCH), "reset"], capture_output=True,
                         text=True, env=environment)
    assert run.returncode != 0
    assert run.stdout == ""


# Schedule of the whole run

def replay_moves(rtl, whole, changes, stop, work):
    """Times and states of every move of the RTL under the whole run's reset and mode changes."""
    for tool in ("iverilog", "vvp"):
        require_tool(tool)
    work.mkdir(parents=True, exist_ok=True)
    (work / "changes.txt").write_text("".join(f"{time} {mode}\n" for time, mode in changes))
    compiled = work / "replay.vvp"
    compiled.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "model"), "-o", str(compiled), str(rtl),
                            str(REPLAY)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    plusargs = [f"+first_edge={whole.FIRST_EDGE}", f"+period={whole.PERIOD}",
                f"+reset_low={whole.RESET_LOW}", f"+reset_high={whole.RESET_HIGH}",
                f"+edge={whole.EDGE}", f"+stop={stop}", f"+changes={work / 'changes.txt'}"]
    run = subprocess.run(["vvp", "-n", str(compiled)] + plusargs, capture_output=True, text=True)
    assert run.returncode == 0 and "replay done" in run.stdout, run.stdout + run.stderr
    return [tuple(int(field) for field in line.split()[1:])
            for line in run.stdout.splitlines() if line.startswith("move ")]


@pytest.mark.parametrize("name, shared, sequence", [
    ("whole", False, None),
    ("long", False, [1, 7, 3, 6, 2, 5, 1]),
    ("shared", True, [1, 7, 6, 7, 3, 6, 1]),
    ("high", False, [3, 7, 3]),
    ("wake", False, [7, 0, 7]),
    ("shutdowns", False, [2, 0, 5, 0, 1]),
])
def test_whole_schedule_matches_rtl(name, shared, sequence):
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        whole = load_module("whole", ROOT / "benches" / "whole.py")
    finally:
        sys.path.remove(str(ROOT / "benches"))

    work = BUILD / "schedule" / name
    rtl = edited_rtl(work, "Mode 6 shares mode 7's codes", [SHARED_CODES]) if shared else RTL
    run, output = run_bank_codes(work / "codes", rtl=rtl)
    assert run.returncode == 0, run.stderr
    codes = read_params(output)
    assert (codes[6] == codes[7]) == shared

    sequence = whole.SEQUENCE if sequence is None else whole.sequence_of(sequence)
    changes, windows, stop = whole.schedule(codes, sequence)
    predicted = [time for window in windows for time in window.moves]
    moves = replay_moves(rtl, whole, changes, stop, work)
    assert [move[0] for move in moves] == predicted

    # Each window holds its mode's state, and no move falls inside a window
    for window in windows:
        before = [move for move in moves if move[0] <= window.start]
        assert before[-1][1:] == tuple(whole.expected_state(window.mode, codes, window.cap))
        assert not [move for move in moves if window.start < move[0] <= window.stop]

    # A shared pair swaps weight only, with no move spent on codes
    if shared:
        swap = next(window for window in windows if window.mode == 6)
        assert len(swap.moves) == 1


# Bank codes

def load_bank_codes_module():
    return load_module("bank_codes", BANK_CODES)


def run_bank_codes(work, rtl=RTL, env=None):
    output = work / "bank_codes.spice"
    run = subprocess.run([sys.executable, str(BANK_CODES), "--rtl", str(rtl), "--output", str(output),
                          "--work", str(work / "run")], capture_output=True, text=True, env=env)
    return run, output


def read_params(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* Generated by scripts/bank_codes.py from ")
    codes = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\.param c1_m([1-7])=([0-7]) c2_m\1=([0-7])", line)
        assert match, f"bad line: {line}"
        codes[int(match.group(1))] = (int(match.group(2)), int(match.group(3)))
    assert sorted(codes) == list(range(1, 8))
    return codes


def test_bank_codes_from_rtl():
    run, output = run_bank_codes(BUILD / "codes")
    assert run.returncode == 0, run.stderr
    lines = output.read_text().splitlines()
    assert lines[0] == "* Generated by scripts/bank_codes.py from rtl/hoyden_pa_sequencer.sv"
    assert len(lines) == 8
    read_params(output)


def test_bank_codes_follow_the_table():
    run, output = run_bank_codes(BUILD / "codes_table")
    assert run.returncode == 0, run.stderr
    c1, c2 = read_params(output)[3]
    moved = ((c1 + 3) % 8, (c2 + 5) % 8)

    source = RTL.read_text()
    entry = re.compile(r"(3'd3:\s*return\s*)\{[^}]*\}")
    if len(entry.findall(source)) != 1:
        pytest.fail("the table no longer has one entry for mode 3")
    work = BUILD / "codes_moved"
    work.mkdir(parents=True, exist_ok=True)
    edited = work / "hoyden_pa_sequencer.sv"
    edited.write_text(entry.sub(rf"\g<1>{{3'd{moved[0]}, 3'd{moved[1]}}}", source))

    run, output = run_bank_codes(work, rtl=edited)
    assert run.returncode == 0, run.stderr
    assert read_params(output)[3] == moved


@pytest.mark.parametrize("name, description, original, replacement", [
    ("unknown", "mode 4 codes are unknown", "3'd4:    return {3'd1, 3'd2};", "3'd4:    return 6'bx;"),
    ("unsettled", "the weight never steps up",
     "cell_en    <= cell_en + 3'd1;", "cell_en    <= cell_en;"),
])
def test_bank_codes_fail(name, description, original, replacement):
    work = BUILD / "codes_bug" / name
    run, output = run_bank_codes(work, rtl=mutant(work, description, original, replacement))
    assert run.returncode != 0
    assert not output.exists()


def test_bank_codes_fail_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    run, output = run_bank_codes(BUILD / "codes_no_tool", env={**os.environ, "PATH": str(empty)})
    assert run.returncode != 0
    assert "iverilog" in run.stderr
    assert not output.exists()


def test_bank_codes_parser_rejects_garbled_output():
    bank_codes = load_bank_codes_module()
    good = "".join(f"mode {mode} c1 {8 - mode} c2 {mode - 1}\n" for mode in range(1, 8)) + "modes done\n"
    assert bank_codes.parse_codes(good)[2] == (6, 1)
    garbled = [
        good.replace("modes done\n", ""),
        good.replace("mode 5 c1 3 c2 4\n", ""),
        good.replace("mode 5 c1 3 c2 4", "mode 5 c1 x c2 4"),
        good.replace("mode 5 c1 3 c2 4", "mode 5 unsettled: weight 2, bias 1, last move at clock 180"),
        good + "mode 5 c1 3 c2 4\n",
    ]
    for text in garbled:
        with pytest.raises(bank_codes.BankCodeError):
            bank_codes.parse_codes(text)


# d_cosim library in ngspice

def crossings(time, value, threshold):
    """Times and directions (+1 rising, -1 falling) at which value crosses threshold."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def test_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.5, 0.0])
    times, directions = crossings(time, value, 0.25)
    assert np.allclose(times, [0.25, 3.5])
    assert list(directions) == [1, -1]


def bank_cells(bits, bank):
    """Cells on in a bank, or None where its lines are no thermometer code."""
    lines = [bits[f"{bank}_{cell}"] for cell in range(CELLS)]
    count = sum(lines)
    return count if lines == [1] * count + [0] * (CELLS - count) else None


def test_bank_cells():
    bits = {f"c1_{cell}": int(cell < 3) for cell in range(CELLS)}
    assert bank_cells(bits, "c1") == 3
    bits["c1_5"] = 1
    assert bank_cells(bits, "c1") is None
    bits = {f"c1_{cell}": int(cell >= 4) for cell in range(CELLS)}
    assert bank_cells(bits, "c1") is None


def state_at(columns, time, names, threshold):
    """Outputs as (bias, weight, (c1, c2)) at a time, from the sampled waveforms."""
    bits = {name: int(np.interp(time, columns["time"], columns[name]) > threshold) for name in names}
    weight = 4 * bits["cell_en2"] + 2 * bits["cell_en1"] + bits["cell_en0"]
    return bits["bias_en"], weight, (bank_cells(bits, "c1"), bank_cells(bits, "c2"))


def test_cosim_smoke():
    for tool in ("make", "ngspice", "verilator", "iverilog", "vvp"):
        require_tool(tool)
    build = subprocess.run(["make", "-f", str(ROOT / "mk" / "sequencer.mk"), "cosim", "codes"],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    codes = read_params(ROOT / "build" / "bank_codes.spice")

    # The deck keeps $ROOT for signoff, which substitutes it the same way
    work = BUILD / "cosim_smoke"
    work.mkdir(parents=True, exist_ok=True)
    waveforms = work / "cosim_smoke.txt"
    waveforms.unlink(missing_ok=True)
    deck = SMOKE_DECK.read_text()
    assert "$ROOT/build/cosim/hoyden_pa_sequencer_cosim.so" in deck
    (work / "cosim_smoke.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    run = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M), run.stdout + run.stderr
    assert waveforms.exists(), "ngspice wrote no waveforms"

    header = waveforms.read_text().splitlines()[0].split()
    data = np.loadtxt(waveforms, skiprows=1)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
    assert names[0] == "time" and set(OUTPUTS) <= set(names), header
    columns = {name: data[:, index] for index, name in enumerate(names)}
    time = columns["time"]
    vdd = 1.8
    threshold = vdd / 2

    clock_times, clock_directions = crossings(time, columns["clk"], threshold)
    clock_edges = clock_times[clock_directions > 0]
    mode_change = crossings(time, columns["mode0"], threshold)[0]
    assert len(mode_change) == 1
    assert len(clock_edges) > 100

    # Moves: output crossings after the mode change, grouped within 1 ns
    change_times = np.sort(np.concatenate([crossings(time, columns[name], threshold)[0]
                                           for name in OUTPUTS]))
    before = change_times[change_times < mode_change[0]]
    after = change_times[change_times > mode_change[0]]
    moves = []
    for moment in after:
        if not moves or moment - moves[-1] > 1e-9:
            moves.append(moment)

    # Reset applies the mode 1 codes with the weight and the bias off; all-zero codes leave
    # every output where it started
    if any(codes[1]):
        assert before.size > 0 and before.max() < clock_edges[0] + 1e-9
    else:
        assert before.size == 0
    assert state_at(columns, mode_change[0], OUTPUTS, threshold) == (0, 0, codes[1])

    # Mode 7: bias, 32 clocks, codes, then one weight step every 8 clocks
    first = int(np.searchsorted(clock_edges, mode_change[0]))
    bias_edge = first + 4
    expected = [(bias_edge, (1, 0, codes[1])),
                (bias_edge + WAKE_CLOCKS, (1, 0, codes[7]))]
    expected += [(bias_edge + WAKE_CLOCKS + STEP_CLOCKS * weight, (1, weight, codes[7]))
                 for weight in range(1, 8)]
    assert len(moves) == len(expected), [f"{moment * 1e9:.2f}" for moment in moves]
    for moment, (edge, state) in zip(moves, expected):
        delay = moment - clock_edges[edge]
        assert 0.1e-9 < delay < 1e-9, f"move at {moment * 1e9:.2f} ns, {delay * 1e9:.2f} ns after its edge"
        assert state_at(columns, moment + 1e-9, OUTPUTS, threshold) == state
    assert state_at(columns, time[-1], OUTPUTS, threshold) == (1, 7, codes[7])

    print(f"mode 7 applied at {mode_change[0] * 1e9:.2f} ns")
    print(f"bias_en at {moves[0] * 1e9:.2f} ns, codes at {moves[1] * 1e9:.2f} ns, "
          f"cell_en = 7 at {moves[-1] * 1e9:.2f} ns")
