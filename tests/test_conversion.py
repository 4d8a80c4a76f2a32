import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import bench_timing, headroom, logic_record, step  # noqa: E402
from pledac.floorplan import centroid_order  # noqa: E402
from pledac.wrdata import WaveformError  # noqa: E402

WIDTH = 31 + 5 + 124 + 31 + 3


def record_line(time_ps, therm=0, bins=0, trim=None, cal_sel=0, ref_sel=0, cmp_clk=0, cal_done=1):
    trim = trim if trim is not None else int("1000" * 31, 2)
    return (f"{time_ps} {therm:031b} {bins:05b} {trim:0124b} {cal_sel:031b} {ref_sel} {cmp_clk} "
            f"{cal_done}")


# decoder delays

def test_decoder_delays_cover_the_spread_once():
    delays = [logic_record.decoder_delay(j) for j in range(36)]
    assert delays[0] == pytest.approx(0.6e-9)
    assert delays[1] == pytest.approx(0.6e-9 + 0.4e-9 * 13 / 35)
    assert min(delays) == pytest.approx(0.6e-9) and max(delays) == pytest.approx(1.0e-9)
    assert len({round(d * 1e15) for d in delays}) == 36


# input events

def test_events_follow_the_bench_clock_and_codes():
    codes = bench_timing.step_codes()
    rows = logic_record.events(codes)
    times = [row[0] for row in rows]
    assert times == sorted(times)
    first_rise = next(row for row in rows if row[1] == 1)
    assert first_rise[0] == round((logic_record.OFFSET + bench_timing.rise(0)) * 1e12)
    change = next(row for row in rows if row[5] == codes[-1])
    expected = logic_record.OFFSET + bench_timing.code_change(bench_timing.STEP_BEFORE) + bench_timing.CODE_EDGE / 2
    assert change[0] == round(expected * 1e12)
    assert rows[0][3] == 0 and any(row[3] == 1 for row in rows)


# record parsing

def test_parse_keeps_changes_in_order():
    text = "\n".join([record_line(0, cal_done=0), record_line(170000), record_line(2465050, therm=1, bins=16)])
    changes = logic_record.parse(text)
    assert changes["cal_done"] == [(0.0, 0), (170e-9, 1)]
    assert changes["therm0"] == [(0.0, 0), (2465.05e-9, 1)]
    assert changes["therm1"] == [(0.0, 0)]
    assert changes["bin4"] == [(0.0, 0), (2465.05e-9, 1)]
    assert changes["trim3"] == [(0.0, 1)] and changes["trim0"] == [(0.0, 0)]


def test_parse_takes_the_last_value_at_one_instant():
    text = "\n".join([record_line(0, cal_done=0), record_line(0, cal_done=1)])
    assert logic_record.parse(text)["cal_done"] == [(0.0, 1)]


@pytest.mark.parametrize("text", ["", "0 101", record_line(0).replace("1000", "x000", 1),
                                  record_line(0)[:-40]])
def test_parse_rejects_garbled_records(text):
    with pytest.raises(WaveformError):
        logic_record.parse(text)


# sources

def test_pwl_edge_sits_at_the_delay():
    change = logic_record.OFFSET + 10e-9
    points = logic_record.pwl([(0.0, 0), (change, 1)], 0.6e-9)
    assert points == ["0 0", "10.5500n 0", "10.6500n {vdd}"]


def test_pwl_starts_at_a_level_set_before_the_run():
    points = logic_record.pwl([(0.0, 0), (100e-9, 1)], 0.6e-9)
    assert points == ["0 {vdd}"]


def test_decoded_bits_take_the_ends_of_the_spread():
    delays = [logic_record.bench_delay(j) for j in range(36)]
    assert set(delays) == {0.6e-9, 1.0e-9}
    assert delays.count(0.6e-9) == 18


def test_static_pins_share_one_supply():
    changes = {name: [(0.0, 0)] for name in logic_record.SIGNALS}
    changes["trim3"] = [(0.0, 1)]
    changes["therm0"] = [(0.0, 0), (logic_record.OFFSET + 10e-9, 1)]
    lines = logic_record.sources(changes).splitlines()
    assert "rlogic_trim3 logic_high trim3 1k" in lines
    assert "rlogic_trim0 0 trim0 1k" in lines
    assert [line.split()[0] for line in lines if line.startswith("vlogic_")] == ["vlogic_high", "vlogic_therm0"]


def test_cal_done_must_rise():
    with pytest.raises(WaveformError):
        logic_record.cal_done_time({"cal_done": [(0.0, 0)]})


def test_recording_of_the_step(tmp_path):
    codes = bench_timing.step_codes()
    changes = logic_record.record(codes, tmp_path)
    assert logic_record.cal_done_time(changes) < 0
    # full scale reaches the decoder outputs one clk cycle after it is registered
    rise = logic_record.OFFSET + bench_timing.rise(bench_timing.FIRST_RISE + bench_timing.STEP_BEFORE + 1)
    for name in ("therm0", "therm30", "bin0", "bin4"):
        assert changes[name] == [(0.0, 0), (pytest.approx(rise, abs=1e-12), 1)], name
    for cell in range(31):
        assert [level for _, level in changes[f"trim{4 * cell + 3}"]][-1] == 1
        assert [level for _, level in changes[f"trim{4 * cell}"]][-1] == 0
    assert changes["cal_sel0"][-1][1] == 0 and changes["ref_sel"][-1][1] == 0


# switching gradient

def test_gradient_along_the_code_order():
    order = centroid_order()
    instants = np.zeros(31)
    for j, cell in enumerate(order):
        instants[cell] = 300e-12 + j * 1e-12
    spread, slope = step.switching_gradient(instants, order)
    assert spread == pytest.approx(30e-12)
    assert slope == pytest.approx(1e-12)


def test_gradient_sign_follows_the_order():
    order = centroid_order()
    instants = np.zeros(31)
    for j, cell in enumerate(order):
        instants[cell] = 300e-12 - j * 0.5e-12
    spread, slope = step.switching_gradient(instants, order)
    assert spread == pytest.approx(15e-12)
    assert slope == pytest.approx(-0.5e-12)


def test_gradient_rejects_a_short_or_broken_set():
    with pytest.raises(WaveformError):
        step.switching_gradient(np.zeros(30), centroid_order())
    broken = np.zeros(31)
    broken[4] = np.nan
    with pytest.raises(WaveformError):
        step.switching_gradient(broken, centroid_order())


# amplifier instance

def test_unary_parameters_read_a_continued_line(tmp_path):
    netlist = tmp_path / "outstage.spice"
    netlist.write_text("* stage\nxaup v_cn u_p amp_up tail_gate top_gate vb_nc vg_fixed en en_b vdda vss\n"
                       "+ boost_amp ratio=1 pair=240\nxabp a b c boost_amp ratio=0.15\n")
    assert headroom.unary_parameters(netlist) == "ratio=1 pair=240"


def test_unary_parameters_need_the_instance(tmp_path):
    netlist = tmp_path / "outstage.spice"
    netlist.write_text("* stage\nxabp a b c boost_amp ratio=0.15\n")
    with pytest.raises(WaveformError):
        headroom.unary_parameters(netlist)


# amplifier headroom

def test_ceiling_takes_both_output_devices():
    vdsat = {"xpc_r": 0.11, "xtop_r": 0.09, "xtail": 0.1}
    result = headroom.margins(1.8, 1.55, vdsat)
    assert result.ceiling == pytest.approx(1.6)
    assert result.tail_headroom == pytest.approx(0.15)
    doubled = headroom.margins(1.8, 1.55, {**vdsat, "xtop_r": 0.18})
    assert doubled.ceiling == pytest.approx(1.51)


def test_replica_deck_wires_every_port_of_the_amplifier():
    ports = headroom.subcircuits(headroom.ROOT / "netlist" / "boost_amp.spice")["boost_amp"]["ports"]
    line = next(line for line in headroom.DECK.splitlines() if line.startswith("xamp "))
    assert line.split()[1:-2] == [{"vss": "0"}.get(port, port) for port in ports]
    assert "@m.xamp.xpc_r." in headroom.saturation_lets() and "@m.xamp.xtop_r." in headroom.saturation_lets()


def test_vdsat_read_from_the_log():
    text = "xpc_r_vdsat = 0.105\nxtop_r_vdsat = 0.0921\nxtail_vdsat = 1.01e-01\n"
    assert headroom.read_vdsat(text) == {"xpc_r": 0.105, "xtop_r": 0.0921, "xtail": 0.101}


@pytest.mark.parametrize("text", ["", "xpc_r_vdsat = 0.105\nxtail_vdsat = 0.1\n",
                                  "xpc_r_vdsat = 0.1\nxtop_r_vdsat = 0\nxtail_vdsat = 0.1\n",
                                  "xpc_r_vdsat = 0.1\nxtop_r_vdsat = nan\nxtail_vdsat = 0.1\n"])
def test_vdsat_missing_or_invalid(text):
    with pytest.raises(WaveformError):
        headroom.read_vdsat(text)


def test_headroom_needs_every_terminal(tmp_path):
    with pytest.raises(WaveformError):
        headroom.amplifier_headroom(tmp_path, "header.spice", 1.8, {"v_cn": 0.6, "gate_up": 1.4})



# folding branch currents

def folding_wave(time, right, t0, left=400e-6, tail=550e-6):
    return {"xcas_l": np.full(time.size, left), "xcas_r": np.where(time < t0, left, right),
            "xtail": np.full(time.size, tail)}


def test_folding_figures_take_the_lowest_after_the_step():
    time = np.linspace(0, 10e-9, 101)
    right = 700e-6 - 600e-6 * np.exp(-((time - 6e-9) / 0.5e-9) ** 2)
    result = headroom.folding_figures(time, folding_wave(time, right, 5e-9, left=700e-6), 5e-9)
    assert result.lowest["xcas_r"] == pytest.approx(100e-6, rel=1e-3)
    assert result.lowest["xcas_l"] == pytest.approx(700e-6)
    assert result.tail == pytest.approx(550e-6)
    assert result.ratio == pytest.approx(700 / 550)


def test_folding_ratio_takes_the_smaller_branch_before_the_step():
    time = np.linspace(0, 10e-9, 101)
    currents = folding_wave(time, 660e-6, 5e-9, left=600e-6)
    currents["xcas_r"] = np.full(time.size, 800e-6)
    assert headroom.folding_figures(time, currents, 5e-9).ratio == pytest.approx(600 / 550)


def test_folding_figures_need_both_sides_of_the_step():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError):
        headroom.folding_figures(time, folding_wave(time, 1e-4, 0.0), -1e-9)
    with pytest.raises(WaveformError):
        headroom.folding_figures(time, folding_wave(time, 1e-4, 20e-9), 20e-9)
    with pytest.raises(WaveformError, match="tail"):
        headroom.folding_figures(time, folding_wave(time, 1e-4, 5e-9, tail=0.0), 5e-9)


def test_replay_deck_takes_the_schematic_devices():
    time = np.array([0.0, 1e-9, 2e-9])
    voltages = {key: np.array([0.5, 0.6, 0.7]) for key in
                ("mirror", "vb_nc", "fold_l", "gate_up", "reg", "fold_r", "tail_up", "tail_gate", "supply")}
    deck = headroom.replay_deck("header.spice", time, voltages, "ratio=0.2 reg=0.3")
    assert ".param ratio=0.2 reg=0.3" in deck
    assert "xxcas_r n_gate_up n_reg n_fold_r 0 sky130_fd_pr__nfet_01v8_lvt w={50*ratio}" in deck
    assert "xxtail n_tail_up n_tail_gate n_supply n_supply sky130_fd_pr__pfet_01v8" in deck
    assert "let xcas_l = @m.xxcas_l.msky130_fd_pr__nfet_01v8_lvt[id]" in deck
    assert "let xtail = @m.xxtail.msky130_fd_pr__pfet_01v8[id]" in deck
    assert "save @m.xxcas_l." in deck
    assert "vfold_r n_fold_r 0 pwl( 0.000000e+00 5.000000e-01" in deck


def test_folding_currents_need_every_terminal(tmp_path):
    with pytest.raises(WaveformError, match="no voltage"):
        headroom.folding_currents(tmp_path, "header.spice", [0.0, 1e-9], {"mirror": [0.8, 0.8]})


# probe names

AMPLIFIER = ".subckt boost_amp inp inn out vdda vss params: ratio=1\nxtail tail inp vdda vdda pfet w=1\n.ends\n"


def test_probe_in_the_schematic(tmp_path):
    (tmp_path / "amp.spice").write_text(AMPLIFIER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".include amp.spice\n.subckt outstage u_p top_gate vdda vss\n"
                       "xaup v_cn u_p amp_up vdda vss\n+ boost_amp ratio=1\n.ends outstage\n")
    assert headroom.probe_name(netlist, "xdut.xcore.xout", "xaup.tail") == "xdut.xcore.xout.xaup.tail"
    assert headroom.probe_name(netlist, "xdut.xcore.xout", "top_gate") == "xdut.xcore.xout.top_gate"


def test_probe_in_an_extraction(tmp_path):
    netlist = tmp_path / "outstage.spice"
    netlist.write_text(".subckt outstage u_p top_gate vdda vss\n"
                       "X0 xaup_tail xaup_tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5\n.ends\n")
    assert headroom.probe_name(netlist, "xdut.xcore.xout", "xaup.tail") == "xdut.xcore.xout.xaup_tail"


def test_probe_missing_in_both_forms(tmp_path):
    netlist = tmp_path / "outstage.spice"
    netlist.write_text(AMPLIFIER + ".subckt outstage u_p vdda vss\nxaup a u_p c vdda vss boost_amp\n.ends\n")
    with pytest.raises(WaveformError, match="neither"):
        headroom.probe_name(netlist, "xout", "xaup.ptop")
    with pytest.raises(WaveformError, match="neither"):
        headroom.probe_name(netlist, "xout", "top_gate")
    with pytest.raises(WaveformError, match="no subcircuit"):
        headroom.probe_name(netlist, "xout", "xaup.tail", cell="bias")
    with pytest.raises(WaveformError):
        headroom.probe_name(tmp_path / "absent.spice", "xout", "xaup.tail")
