#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import (DEPTHS, TRIM_OFFSETS_MV, chain_run, comparator_run, dac_run,  # noqa: E402
                   model_trim, rest_levels, trim_residuals, write_parameters)
from offset import BenchError, environment, standard_cells  # noqa: E402

# The trim holds the input network at rest and moves the lm_pa1 input by at most the offset and
# the DAC's range, under 30 mV even with the MSB swapped, so the chain's wide sweep is cut to
# the ends of its fine one. The tables within +-40 mV and the trip are those of the model bench.
TRIM_WIDE = "-0.04 0.04 80m"

# In trim mode the model reads the comparator's delay at 1 V/ns alone. Its table needs a second
# slope, and the rows at 1 V/ns are those of the model bench.
TRIM_SLOPES = [1e9, 2e9]


def trim_parameters(path, rest_in, rest_out, chain, delay_grid, dac):
    """The entries that the model reads with +lm_rx_trim_only."""
    scalars = dict(rest_in=rest_in, rest_out=rest_out, tau_first=chain["tau_first"],
                   tau_second=chain["tau_second"], tau_second_trim=chain["tau_second_trim"],
                   trip=chain["trip"])
    vectors = dict(first_in=chain["first_in"], first_out=chain["first_out"],
                   second_in=chain["second_in"], second_out=chain["second_out"],
                   depth=DEPTHS, slope=TRIM_SLOPES, dac=dac)
    write_parameters(path, scalars, vectors, dict(delay=delay_grid))


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        workdir = Path(environment("SIGNOFF_DIR"))
        workdir.mkdir(parents=True, exist_ok=True)
        stdcells = workdir / "stdcells.spice"
        stdcells.write_text(standard_cells(netlist.read_text(), header.read_text()))
        common = {"@HEADER@": header, "@NETLIST@": netlist, "@WORK@": workdir}

        # BLOCK RUNS
        # The chain is driven about the rest level of out, and the DAC runs beside it. The
        # comparator runs at its common mode from the chain, one deck a slope side by side; each
        # point of its deck is a run of its own, so the split leaves every delay as it was.
        rest_in, rest_out = rest_levels(workdir, common)
        with ThreadPoolExecutor(max_workers=3) as pool:
            dac_job = pool.submit(dac_run, workdir, header, netlist, stdcells)
            chain, common_mode = chain_run(workdir, common, stdcells, rest_out, TRIM_WIDE)
            slope_jobs = [pool.submit(comparator_run, workdir, common, stdcells, common_mode, [slope],
                                      f"model_comparator_{k}.sp")
                          for k, slope in enumerate(TRIM_SLOPES)]
            delay_grid = np.vstack([job.result()[0] for job in slope_jobs])
            dac = dac_job.result()

        # TRIM
        parameters = workdir / "lm_rx_trim.txt"
        trim_parameters(parameters, rest_in, rest_out, chain, delay_grid, dac)
        codes = model_trim(workdir, parameters, TRIM_OFFSETS_MV, trim_only=True)
        residuals = trim_residuals(TRIM_OFFSETS_MV, codes, dac, chain["x_trip"])
    except (BenchError, OSError, ValueError) as error:
        print(f"model_trim: {error}", file=sys.stderr)
        return 1

    for offset, code, residual in zip(TRIM_OFFSETS_MV, codes, residuals):
        print(f"trim at {offset:+.2f} mV: code {code}, {residual:+.3f} mV left")
    print(f"trim_residual_mv = {max(abs(r) for r in residuals):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
