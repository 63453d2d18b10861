#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RESIDUALS = {"m65": -0.065, "m10": -0.010, "p35": 0.035, "p85": 0.085}
READ = 59.5 * measure.TICK  # the last strobe of the window

# Same settings as signoff's own runs; the command bench runs ngspice itself.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# One deck a residual: the co-simulated sequencer cannot be restarted inside one ngspice run.
DECK = """* bunstim classify, residual {name}
.include {header}
.include {netlist}
.include {root}/spice/bunstim.spice
.param code={code} high_range={high_range} residual={residual} en_off=1
.include {root}/benches/channel_harness.spice
.model bunstim_seq_cosim d_cosim(simulation="{root}/build/vl/bunstim_seq_vl.so")

.control
save v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
tran 20n 32.75u
set wr_singlescale
set wr_vecnames
wrdata classify_{name}.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; run this through signoff")
    return value


# A co-simulation that failed to load leaves ngspice running with no logic and exiting 0.
def check_log(path):
    with open(path) as log:
        for line in log:
            if "Unable to open" in line:
                raise measure.MeasureError(f"ngspice could not open a file in {path}: {line.strip()}")
            if "mismatched" in line:
                raise measure.MeasureError(f"co-simulation ports do not match in {path}: {line.strip()}")
            if line.startswith("Error"):
                raise measure.MeasureError(f"ngspice reported an error in {path}: {line.strip()}")


def simulate(deck, log_path, folder):
    with open(log_path, "w") as log:
        return subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def run_residual(name, residual, code, high_range, folder, header, netlist):
    deck = os.path.join(folder, f"classify_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(name=name, header=header, netlist=netlist, root=ROOT, code=code,
                                 high_range=high_range, residual=residual))
    status = simulate(deck, os.path.join(folder, f"classify_{name}.log"), folder)
    if status != 0:
        raise measure.MeasureError(f"ngspice exited with {status} on {deck}")
    check_log(os.path.join(folder, f"classify_{name}.log"))
    return measure.load(os.path.join(folder, f"classify_{name}.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="one whole-channel run up to the latch for each preset residual")
    parser.add_argument("--range", choices=("high", "low"), default="high")
    parser.add_argument("--code", type=int, choices=range(8), default=0)
    arguments = parser.parse_args(argv)

    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        settings = {"code": arguments.code, "high_range": int(arguments.range == "high"),
                    "folder": folder, "header": header, "netlist": netlist}
        figures = {}

        # A pulse with current leaves a residual of its own, found from 0 mV and taken off
        # every preset, so that the window reads the intended residuals.
        own = 0.0
        if arguments.code:
            own = measure.residual(run_residual("own", 0.0, **settings), measure.FIRST_CATHODIC + READ)
            figures["own_mv"] = own * 1e3

        for name, residual in RESIDUALS.items():
            table = run_residual(name, residual - own, **settings)
            figures[f"code_{name}"] = measure.latched_code(table, measure.FIRST_CATHODIC + measure.LATCH_READ)
            if arguments.code:
                figures[f"read_{name}_mv"] = measure.residual(table, measure.FIRST_CATHODIC + READ) * 1e3
        measure.print_figures(figures)
    except (measure.MeasureError, OSError) as error:
        print(f"classify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
