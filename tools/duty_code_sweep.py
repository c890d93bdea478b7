#!/usr/bin/env python3
"""Output duty of the buffer at every duty code"""

# Run it in an empty folder on the header and netlist that a sign-off run of
# the duty bench leaves, with SPICE_USERINIT_DIR set to that run's spice
# folder so that ngspice loads the kit's device model, for example
#   SPICE_USERINIT_DIR=$RUN/spice PYTHONPATH=$ROOT python3 $ROOT/tools/duty_code_sweep.py \
#       $RUN/spec/duty/ss_.../header.spice $RUN/spec/duty/ss_.../cells.spice 0.665 50
# The buffer alone, without mismatch, steps through the codes in one
# transient, and the table goes to duty_codes.csv.

import argparse
import sys
from pathlib import Path

import numpy as np

from wachi import duty, spice

FREQUENCY = 5.0e9
HOLD = 1.2e-9
SETTLE = 0.4e-9
EDGE = 15e-12
CODES = 128


def code_pwl(bit, vdd):
    """PWL text for one code bit as the codes step every HOLD."""
    points = [(0.0, vdd * (0 >> bit & 1))]
    for code in range(1, CODES):
        before, after = (code - 1) >> bit & 1, code >> bit & 1
        if before != after:
            points += [(code * HOLD - 10e-12, vdd * before), (code * HOLD, vdd * after)]
    return " ".join(f"{time:.6g} {level:.4g}" for time, level in points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("vdd", type=float)
    parser.add_argument("duty_in", type=float, help="input duty in percent")
    parser.add_argument("--out", default="duty_codes.csv")
    arguments = parser.parse_args()
    vdd = arguments.vdd
    period = 1 / FREQUENCY
    stop = CODES * HOLD
    folder = Path(".").resolve()

    # Step the buffer through every code
    lines = ["* duty code sweep", f'.include "{Path(arguments.header).resolve()}"',
             f'.include "{Path(arguments.netlist).resolve()}"', "Vdd vdd 0 {vdd}",
             f"Vin in_source 0 pulse(0 {vdd} 0 {EDGE:.3g} {EDGE:.3g} "
             f"{arguments.duty_in / 100 * period - EDGE:.6g} {period:.6g})",
             "Rin in_source in 200"]
    for bit in range(7):
        lines += [f"Vcode{bit} code_source{bit} 0 pwl({code_pwl(bit, vdd)})", f"Rcode{bit} code_source{bit} dcc{bit} 1k"]
    lines += ["xout vdd 0 in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 clk_out outbuf", "Cload clk_out 0 100f",
              ".options method=trap abstol=1e-10 klu", f".tran 1p {stop:.6g} 0 2p uic",
              ".control", "set wr_singlescale", "run", "wrdata duty_codes_wave.txt v(clk_out)", ".endc", ".end"]
    print(f"[sweep] {CODES} codes of {HOLD * 1e9:.1f} ns at duty_in {arguments.duty_in:g} %", flush=True)
    try:
        spice.run("\n".join(lines) + "\n", folder, "duty_codes")
        wave = spice.read_columns(folder / "duty_codes_wave.txt", ["out"], stop)
    except spice.SimulationError as error:
        print(f"[sweep] FAILED: {error}", flush=True)
        sys.exit(1)

    # Measure each code after its plates have settled
    duties = np.full(CODES, np.nan)
    for code in range(CODES):
        try:
            duties[code] = duty.duty_pct(wave["time"], wave["out"], vdd / 2, code * HOLD + SETTLE,
                                         (code + 1) * HOLD - 20e-12, minimum=2)
        except ValueError as error:
            print(f"[sweep] code {code}: {error}", flush=True)
    np.savetxt(arguments.out, np.column_stack([np.arange(CODES), duties]), fmt=["%d", "%.3f"],
               header="code duty_pct", comments="")
    steps = np.diff(duties)
    inside = (duties[:-1] > 35) & (duties[1:] < 65)
    print(f"[sweep] code 0 {duties[0]:.2f} %, code 64 {duties[64]:.2f} %, code 127 {duties[127]:.2f} %", flush=True)
    print(f"[sweep] steps {np.nanmin(steps):.3f} to {np.nanmax(steps):.3f} % over every code, "
          f"largest {np.nanmax(steps[inside]):.3f} % between 35 and 65 %", flush=True)
    print(f"[sweep] ngspice used {spice.cpu_seconds():.0f} s of CPU", flush=True)


if __name__ == "__main__":
    main()
