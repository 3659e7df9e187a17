#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import trim
from jacl import measure, provenance

ENABLE_AT = 1e-9
STOP = 150e-9
SETTLED_STOP = 250e-9            # the normal bench's settling, started from the enabled circuit


def deck(title, enable, stop, kick):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/jacl_vco.spice
.include {ROOT}/benches/fixture.spice
{f".include {ROOT}/benches/kick.spice" if kick else ""}
Ven en_drive 0 {enable}
Vtest test_drive 0 0
Vb2 b2_drive 0 {{vdd}}
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 0.9

* TANK NOISE
* Seeded white current noise across the tank at 4kT/Rp for Rp = 270 ohm, in 20 ps steps
* (sigma = sqrt(4kT/Rp / (2 x 20 ps)) = 1.2 uA), because trnoise can't be seeded.
Inoise lp ln TRRANDOM(1 20p 0 1.2u 0)

.save v(lp) v(ln) v(en)
.tran 5p {stop:g}
.control
run
let tank = v(lp) - v(ln)
let enable = v(en)
wrdata startup.txt tank enable
.endc
.end
"""


def main():
    argparse.ArgumentParser().parse_args()
    corner = provenance.check_run()
    vdd = float(corner["vdd"])

    # EN STEP AND SETTLED REFERENCE
    # EN is held low through the first run's operating point, so the bias, tail and ladder
    # start from zero current. The reference run starts enabled and settled, and gives the
    # final amplitude that the first run's envelope must reach.
    jobs = [("enable", deck("JACL start-up from enable", f"PWL(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 1e-10:g} {vdd})",
                            STOP, kick=False)),
            ("settled", deck("JACL settled amplitude", vdd, SETTLED_STOP, kick=True))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = list(pool.map(lambda job: trim.run_deck(*job), jobs))
    runs = [measure.read_columns(folder / "startup.txt", ["tank", "enable"]) for folder in folders]

    (time, wave), (settled_time, settled_wave) = runs
    enable = measure.rising_crossings(time, wave["enable"], vdd / 2)
    if len(enable) != 1:
        raise measure.MeasureError(f"EN crossed half supply {len(enable)} times")
    final = measure.settled_peak(settled_time, settled_wave["tank"])
    t90, _ = measure.envelope_t90(time, wave["tank"], enable[0], final=final)
    print(measure.format_figure("t90_ns", t90 * 1e9))
    print(measure.format_figure("final_peak_mv", final * 1e3))
    print(measure.format_figure("peak_at_stop_mv", measure.cycle_peaks(time, wave["tank"])[1][-10:].mean() * 1e3))


if __name__ == "__main__":
    main()
