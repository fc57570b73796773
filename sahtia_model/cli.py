# =============================================================================
# cli.py    command line of the model bench and its records
# =============================================================================

import argparse
import sys

from . import ModelError, bench, records


def run_sweep(options):
    fits, rows = records.sweep(options.runs)
    records.write_sweep(options.runs, rows)
    records.plot_sweep(rows)
    records.record(options.runs)
    failed = [row for row in rows if not row["bw_mhz"]]
    for row in failed[:5]:
        print(f"model sweep: {row['corner']} code {row['code']} {row['cdet_pf']} pF: {row['note']}",
              file=sys.stderr)
    if failed:
        print(f"model sweep: {len(failed)} of {len(rows)} points failed, see build/model/sweep.csv",
              file=sys.stderr)
    return 1 if failed else 0


def run_train(options):
    results = records.train(options.runs)
    summary = records.write_train(options.runs, results)
    records.plot_train(results)
    records.record(options.runs)
    failed = {corner: entry["error"] for corner, entry in summary["corners"].items() if "error" in entry}
    for corner, error in failed.items():
        print(f"model train: {corner}: {error}", file=sys.stderr)
    return 1 if failed else 0


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m sahtia_model",
                                     description="Verilog-A model of the conveyor: fit, bench and records.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("bench", help="fit at the signoff corner and compare bandwidth")
    command.set_defaults(run=lambda options: bench.main())

    for name, run, text in (("sweep", run_sweep, "bandwidth against detector at every code and corner"),
                            ("train", run_train, "pulse trains at the link rate at every corner")):
        command = commands.add_parser(name, help=text)
        command.add_argument("runs", help="signoff output folder of the model bench at every corner")
        command.set_defaults(run=run)

    command = commands.add_parser("record", help="rewrite doc/model_runs.rst from the saved runs")
    command.add_argument("runs")
    command.set_defaults(run=lambda options: records.record(options.runs) and 0)
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        return options.run(options)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
