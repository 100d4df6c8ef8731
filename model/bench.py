# ==============================================================================
# bench.py    model bench: block parameters, model and transistor reference
# ==============================================================================

import json
import os
import sys

from measure.wrdata import MeasureError
from model import reference, signal_flow, statistics
from model.parameters import MODES, ParameterError, check


def split_error_pct(model_v, transistor_v):
    """Model split against the transistors' in percent, and the worse mode."""
    errors = {mode: 100 * abs(model_v[mode] - transistor_v[mode]) / abs(transistor_v[mode]) for mode in MODES}
    return errors, max(errors.values())


def figures(parameters, transistor_v):
    model_v = {mode: signal_flow.split_v(parameters, mode) for mode in MODES}
    errors, worse = split_error_pct(model_v, transistor_v)
    log10_fail, spread = statistics.fail_probabilities(parameters)
    record = {
        "corner": parameters["corner"],
        "split_fast_model_v": model_v["fast"],
        "split_fast_transistor_v": transistor_v["fast"],
        "split_robust_model_v": model_v["robust"],
        "split_robust_transistor_v": transistor_v["robust"],
        "access_fast_model_s": signal_flow.access_s(parameters, "fast"),
        "access_robust_model_s": signal_flow.access_s(parameters, "robust"),
        "log10_fail_fast": log10_fail["fast"],
        "log10_fail_robust": log10_fail["robust"],
        **spread,
    }
    printed = {
        "split_error_pct": worse,
        "split_fast_error_pct": errors["fast"],
        "split_robust_error_pct": errors["robust"],
        "split_fast_model_mv": 1e3 * model_v["fast"],
        "split_fast_transistor_mv": 1e3 * transistor_v["fast"],
        "split_robust_model_mv": 1e3 * model_v["robust"],
        "split_robust_transistor_mv": 1e3 * transistor_v["robust"],
        "fail_fast": 10.0 ** log10_fail["fast"],
        "fail_robust": 10.0 ** log10_fail["robust"],
        "fail_fast_log10": log10_fail["fast"],
        "fail_robust_log10": log10_fail["robust"],
        "margin_fast_sigma": statistics.margin_sigmas(model_v["fast"], spread["offset_mean_v"],
                                                      spread["offset_sigma_v"]),
        "access_fast_model_ns": 1e9 * record["access_fast_model_s"],
        "access_robust_model_ns": 1e9 * record["access_robust_model_s"],
        "offset_sigma_mv": 1e3 * spread["offset_sigma_v"],
        "offset_mean_mv": 1e3 * spread["offset_mean_v"],
        "noise_estimate_mv": 1e3 * spread["noise_v"],
        "cell_sigma_pct": 100 * spread["cell_sigma_a"] / spread["cell_mean_a"],
        "replica_trip_model_ns": 1e9 * signal_flow.replica_trip_s(parameters),
        "replica_trip_simulated_ns": 1e9 * signal_flow.replica_trip_simulated_s(parameters),
    }
    return printed, record


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model: the bench needs the SIGNOFF_ variables ({error})", file=sys.stderr)
        return 1
    root = os.getcwd()

    # the block simulations need ngspice, so they load only here
    from model import blocks

    try:
        record = blocks.extract(os.path.join(directory, "blocks"), header, netlist, vdd, corner)
        with open(os.path.join(directory, "parameters.json"), "w") as handle:
            json.dump(record, handle, indent=1)
        parameters = check(record)
        transistor_v = reference.splits(reference.run(directory, root, header, netlist), vdd)
        printed, summary = figures(parameters, transistor_v)
    except (ParameterError, MeasureError, blocks.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(directory, "model.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
