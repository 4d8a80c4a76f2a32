#!/usr/bin/env python3
# SFDR against tone frequency at one corner, boost amplifiers on and off, on transistors
#
# Each tone runs the sfdr bench's deck in its own folder, SWEEP_JOBS of them at a time (one ngspice
# thread each). A tone's fundamental is valid within 2 dB of the held full-scale peak at its own
# frequency, since the hold takes 3.5 dB off a tone near Nyquist.

import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import conversion  # noqa: E402
from pledac import bench_timing as timing  # noqa: E402
from pledac import logic_record, spectrum  # noqa: E402
from pledac.ngspice import run_deck, signoff_environment  # noqa: E402
from pledac.wrdata import WaveformError, read_wrdata  # noqa: E402

# odd bins of 128, so every tone is coherent and visits 128 distinct phases, from 4.7 to 95.3 MHz
BINS = [3, 13, 23, 33, 41, 51, 61]
BOOST = {"on": "{vdd}", "off": "0"}


def one_tone(folder, header, netlist, tone_bin, boost):
    run = folder / f"bin{tone_bin}_boost_{boost}"
    run.mkdir(exist_ok=True)
    codes = timing.tone_codes(tone_bin)
    stop = timing.t0(len(codes) - 1) + timing.PERIOD
    changes = logic_record.record(codes, run)
    deck = conversion.write_deck("sfdr", codes, stop, ["outp", "outn"], ["let vdiff = v(outp) - v(outn)"],
                                 ["vdiff"], header, netlist, "normal", changes)
    strap = "vboost boost_en 0 {vdd}"
    if strap not in deck:
        raise WaveformError("the conversion deck no longer sets boost_en by its own source")
    deck = deck.replace(strap, f"vboost boost_en 0 {BOOST[boost]}")
    run_deck(deck, run, "sfdr")

    wave = read_wrdata(run / "sfdr.data", ["time", "vdiff"])
    result = spectrum.sfdr(wave["time"], wave["vdiff"], timing.t0(timing.SFDR_SETTLE), fundamental_bin=tone_bin)
    target = spectrum.held_peak(tone_bin)
    valid = spectrum.fundamental_valid(result.fund_v, target)
    return {"bin": tone_bin, "frequency_mhz": tone_bin / (spectrum.RECORD_PERIODS * timing.PERIOD) / 1e6,
            "boost": boost, "fund_v": result.fund_v, "held_peak_v": target,
            "sfdr_db": result.sfdr_db if valid else math.nan, "spur_bin": result.spur_bin}


def main():
    try:
        folder, header, netlist = signoff_environment()
    except WaveformError as problem:
        print(f"sweep: {problem}")
        return 2
    jobs = int(os.environ.get("SWEEP_JOBS", "4"))

    cases = [(tone_bin, boost) for boost in BOOST for tone_bin in BINS]
    rows, failed = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one_tone, folder, header, netlist, *case): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            try:
                rows.append(future.result())
            except WaveformError as problem:
                failed.append(futures[future])
                print(f"sweep: bin {futures[future][0]}, boost {futures[future][1]}: {problem}")

    rows.sort(key=lambda row: (row["boost"], row["bin"]))
    with (folder / "sweep.csv").open("w") as out:
        out.write("bin,frequency_mhz,boost,fund_v,held_peak_v,sfdr_db,spur_bin\n")
        for row in rows:
            sfdr = "" if math.isnan(row["sfdr_db"]) else f"{row['sfdr_db']:.2f}"
            out.write(f"{row['bin']},{row['frequency_mhz']:.4f},{row['boost']},{row['fund_v']:.5f},"
                      f"{row['held_peak_v']:.5f},{sfdr},{row['spur_bin']}\n")
    for row in rows:
        if math.isnan(row["sfdr_db"]):
            print(f"sweep: bin {row['bin']}, boost {row['boost']}: fundamental {row['fund_v']:.4f} V is not within "
                  f"{spectrum.VALID_WINDOW_DB:g} dB of {row['held_peak_v']:.4f} V, so no SFDR is given")
        else:
            print(f"sfdr_db_bin{row['bin']}_boost_{row['boost']} = {row['sfdr_db']:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
