"""A long code-density record of the model at tt, several seeds each with its own hit phases,
written to doc/density-sweep.md with any run that failed."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_density  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def run_seed(binary, parameters, out, hits, seed):
    raw = out / f"density_seed{seed}.raw"
    command = ["vvp", "-n", str(binary), f"+model_params={parameters}", f"+density={hits}",
               f"+seed={seed}", f"+raw={raw}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise RuntimeError(lines[-1] if lines else f"vvp exited with {result.returncode}")
    return code_density.read_raw(raw)


def pooled(records):
    first = records[0]
    return code_density.RawRecord(
        first.period_ps, first.first_edge_ps,
        np.concatenate([record.hit_ps for record in records]),
        np.concatenate([record.code for record in records]),
        np.concatenate([record.ready_edge for record in records]))


def row(name, record):
    result = code_density.measure(record)
    _, timestamp = code_density.timestamp_errors(record, result)
    return (f"| {name} | {result.hits:,} | {result.overflow} | {result.min_code:.3f} | {result.max_code:.3f} "
            f"| {result.lsb_ps:.2f} | {result.missing_codes} | {result.dnl_lsb:.3f} | {result.inl_lsb:.3f} "
            f"| {timestamp:.3f} |")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--binary", default="build/model/mustra_model_tb.vvp")
    parser.add_argument("--params", default="model/params_tt.txt")
    parser.add_argument("--hits", type=int, default=40000)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/density-sweep")
    parser.add_argument("--doc", default="doc/density-sweep.md")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    parameters = Path(arguments.params)
    source = parameters.read_text().splitlines()[0].lstrip("# ") if parameters.is_file() else "missing"

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {seed: pool.submit(run_seed, arguments.binary, parameters, out, arguments.hits, seed)
                   for seed in arguments.seeds}
    records, rows, failures = [], [], []
    for seed, future in futures.items():
        try:
            record = future.result()
            rows.append(row(f"seed {seed}", record))
            records.append(record)
        except (RuntimeError, OSError, code_density.CodeDensityError) as error:
            failures.append(f"seed {seed}: {error}")
    if records and not failures:
        try:
            rows.append(row("all seeds", pooled(records)))
        except code_density.CodeDensityError as error:
            failures.append(f"all seeds: {error}")

    lines = [
        "# Code density of the model over many hits",
        "",
        "This file is written by `make density-sweep` (scripts/density_sweep.py). Do not edit it by hand.",
        "",
        f"The real-number model ran {len(arguments.seeds)} records of {arguments.hits:,} hits at the typical "
        f"corner, each hit uniform over the clock period with its seed's own phases, with the parameters "
        f"of model/params_tt.txt ({source}). MIN and MAX are fractional code positions from the counts "
        f"of the end codes, and DNL and INL are taken after that calibration. The timestamp error is the "
        f"worst calibrated timestamp less the true hit time. The last row pools the records into one histogram. "
        f"The specification holds |DNL| to 0.5 LSB and |INL| to 1 LSB, the latter as a stretch.",
        "",
        "| record | hits | overflows | MIN | MAX | LSB (ps) | missing codes | DNL (LSB) | INL (LSB) | timestamp error (LSB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ] + rows
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    Path(arguments.doc).write_text("\n".join(lines) + "\n")
    print("\n".join(rows + failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
