#!/usr/bin/env python3
# Supply power by block during the SFDR tone, on transistors, from a copy of the core with one ammeter per block

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import conversion  # noqa: E402
from pledac import bench_timing as timing  # noqa: E402
from pledac import logic_record, power, spectrum  # noqa: E402
from pledac.ngspice import run_deck, signoff_environment  # noqa: E402
from pledac.wrdata import WaveformError, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "netlist" / "pledac_core.spice"
LOAD = 50.0


def main():
    try:
        folder, header, netlist = signoff_environment()
    except WaveformError as problem:
        print(f"power: {problem}")
        return 2

    try:
        metered = folder / "pledac_core_metered.spice"
        metered.write_text(power.metered_core(CORE.read_text()))
        blocks = sorted(set(power.BLOCKS.values()))
        meters = [f"i(v.xdut.xcore.vmeter_{block})" for block in blocks]

        # the SFDR bench's tone, settling and tolerances
        codes = timing.tone_codes()
        stop = timing.t0(len(codes) - 1) + timing.PERIOD
        changes = logic_record.record(codes, folder)
        saves = ["outp", "outn", "vdda", "i(vdd)", *meters]
        lets = ["let supply = v(vdda)", "let supply_current = i(vdd)", "let load_p = v(vdda) - v(outp)",
                "let load_n = v(vdda) - v(outn)"]
        lets += [f"let {block} = {meter}" for block, meter in zip(blocks, meters)]
        columns = ["supply", "supply_current", "load_p", "load_n", *blocks]
        deck = conversion.write_deck("sfdr", codes, stop, saves, lets, columns, header, netlist, "normal", changes)
        included = f".include {CORE}"
        if included not in deck:
            raise WaveformError("the conversion deck no longer includes the core netlist by its path")
        deck = deck.replace(included, f".include {metered}").replace("wrdata sfdr.data", "wrdata power.data")
        run_deck(deck, folder, "power")

        wave = read_wrdata(folder / "power.data", ["time", *columns])
        start = timing.t0(timing.SFDR_SETTLE)
        end = start + spectrum.RECORD_PERIODS * timing.PERIOD
        time, supply = wave["time"], wave["supply"]
        total = -power.mean_power(time, supply, wave["supply_current"], start, end)
        loads = power.mean_power(time, supply, (wave["load_p"] + wave["load_n"]) / LOAD, start, end)
        parts = {block: power.mean_power(time, supply, wave[block], start, end) for block in blocks}
    except WaveformError as problem:
        print(f"power: {problem}")
        return 1

    print(f"total_mw = {total * 1e3:.3f}")
    print(f"loads_mw = {loads * 1e3:.3f}")
    for block, value in parts.items():
        print(f"{block}_mw = {value * 1e3:.3f}")
    print(f"rest_mw = {(total - loads - sum(parts.values())) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
