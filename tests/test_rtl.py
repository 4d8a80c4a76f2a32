import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac.rtl_bench import SOURCES, BenchOutputError, compile_bench, parse_bench, run_bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
COSIM_CASE = ROOT / "tests" / "cases" / "pledac_logic_bypass.sp"

CAL_CLK_PERIOD_US = 0.08
CAL_TIME_US = 26.24


def test_tools_are_installed():
    # A missing simulator fails here rather than skipping the cases below.
    missing = [tool for tool in ("iverilog", "vvp", "ngspice") if shutil.which(tool) is None]
    assert not missing, f"not installed: {', '.join(missing)}"


def parse_spice(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise BenchOutputError(f"ngspice printed no value for {name}:\n" + log[-2000:])
        values[name] = float(found[-1])
    return values


@pytest.fixture(scope="module")
def bench_binary(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rtl"))


def test_calibration(bench_binary):
    figures, log = run_bench(bench_binary, 0)
    assert figures["errors"] == 0, log
    assert figures["reset_unknowns"] == 0, log
    assert abs(figures["cal_time_us"] - CAL_TIME_US) <= CAL_CLK_PERIOD_US, log


def test_bypass(bench_binary):
    figures, log = run_bench(bench_binary, 1)
    assert figures["errors"] == 0, log
    assert figures["reset_unknowns"] == 0, log
    assert figures["cal_time_us"] < 0.5, log


def test_bench_sees_missing_wait(tmp_path):
    # A sequencer that starts cell 0 at once must fail the bias-wait check.
    sequencer = (RTL / "pledac_sequencer.sv").read_text()
    assert "WAIT_CYCLES = 78;" in sequencer
    variant = tmp_path / "pledac_sequencer.sv"
    variant.write_text(sequencer.replace("WAIT_CYCLES = 78;", "WAIT_CYCLES = 1;"))
    binary = compile_bench(tmp_path, [SOURCES[0], variant, SOURCES[2]])
    figures, log = run_bench(binary, 0)
    assert figures["errors"] > 0, log
    assert "inside the bias wait" in log


def test_bench_sees_strap_change_after_release(tmp_path):
    # A sequencer that reads cal_bypass from the port sees the testbench turn it over after reset
    # release, so both runs must fail.
    digital = (RTL / "pledac_digital.sv").read_text()
    assert ".cal_bypass (bypass_strap)," in digital
    variant = tmp_path / "pledac_digital.sv"
    variant.write_text(digital.replace(".cal_bypass (bypass_strap),", ".cal_bypass (cal_bypass),"))
    binary = compile_bench(tmp_path, [variant, SOURCES[1], SOURCES[2]])
    for bypass in (0, 1):
        figures, log = run_bench(binary, bypass)
        assert figures["errors"] > 0, log


def test_parser_rejects_empty_log():
    with pytest.raises(BenchOutputError):
        parse_bench("")


def test_parser_rejects_truncated_log():
    with pytest.raises(BenchOutputError):
        parse_bench("first_code_cycles 3\ncal_time_us = 26.170\n")


def test_cosim_bypass(tmp_path):
    vvp = ROOT / "build" / "rtl" / "pledac_cosim.vvp"
    vvp.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "pledac_cosim", "-o", str(vvp),
                    str(RTL / "pledac_cosim.sv")] + [str(source) for source in SOURCES],
                   check=True, capture_output=True, text=True, timeout=120)
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(COSIM_CASE)], capture_output=True, text=True,
                            cwd=tmp_path, env=environment, timeout=120)
    log = result.stdout + result.stderr
    assert "Unable to open" not in log, log[-2000:]
    levels = ["therm21_end", "therm22_end", "bin0_end", "bin1_end", "bin2_end", "bin3_end",
              "bin4_end", "trim0_end", "trim3_end", "cal_sel0_end", "ref_sel_end", "trim0_flush_high",
              "trim0_flush_low"]
    delays = ["done_time", "therm0_delay", "therm1_delay", "therm21_delay", "bin0_delay",
              "bin3_delay", "therm0_rise"]
    values = parse_spice(log, levels + delays)

    # code 0x2cd and every trim at mid code, after every output was driven high, then low
    expected = {"therm21_end": 1.8, "therm22_end": 0.0, "bin0_end": 1.8, "bin1_end": 0.0,
                "bin2_end": 1.8, "bin3_end": 1.8, "bin4_end": 0.0, "trim0_end": 0.0,
                "trim3_end": 1.8, "cal_sel0_end": 0.0, "ref_sel_end": 0.0, "trim0_flush_high": 1.8,
                "trim0_flush_low": 0.0}
    for name, level in expected.items():
        assert values[name] == pytest.approx(level, abs=0.05), name

    # cal_done on the third cal_clk edge after reset release (327.05 ns)
    assert values["done_time"] == pytest.approx(327.1e-9, abs=0.1e-9)

    # Every bit leaves after the bridges' 1 ps and the model's 10 ps, and crosses half the supply
    # at the middle of its 100 ps edge; the input bridge samples clk on the next time step.
    for name in ("therm0_delay", "therm1_delay", "therm21_delay", "bin0_delay", "bin3_delay"):
        assert values[name] == pytest.approx(61e-12, abs=40e-12), name
    assert values["therm1_delay"] == pytest.approx(values["therm0_delay"], abs=5e-12)
    assert values["therm0_rise"] == pytest.approx(80e-12, abs=10e-12)
