"""Spread weights of the long nets compared"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from farad_window import FlowError  # noqa: E402
from farad_window.timing.band import legal_name  # noqa: E402
from farad_window.timing.nets import plan_lengths, read_netlist, read_res_ext, spread  # noqa: E402
from farad_window.timing.rc import Network, reduce_network  # noqa: E402


def elmore(resistors: list, capacitance: dict, drivers: list) -> dict:
    """Return the Elmore delay of every node from the driver pin (its terminals joined)."""
    nodes = {first for first, _, _ in resistors} | {second for _, second, _ in resistors}
    network = Network("weights", resistors, capacitance, drivers, {node: node for node in nodes})
    return reduce_network(network, {node: 0.0 for node in nodes}).elmore


def compare(run: Path, net: str) -> dict:
    """Spread the net's C-only total by extresist's weights and by plan length; return the sinks' Elmore delays."""
    name = legal_name(net)
    record = json.loads((run / "nets" / f"{name}.json").read_text())
    resistors = read_netlist(run / "nets" / f"{name}.spice").resistors
    extresist = read_res_ext(run / "nets" / "work" / name / "rc" / "band.res.ext")
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    own = {node: extresist.weights.get(node, 0.0) for node in nodes}
    if min(own.values()) < 0:
        raise FlowError(f"{net}: extresist gave a node a negative capacitance, so its weights cannot be compared")
    lengths = plan_lengths(resistors, extresist.places)
    total = record["c_only_fF"] * 1e-15
    drivers = [pin["node"] for pin in record["pins"] if pin["role"] == "driver"]
    sinks = sorted({pin["node"] for pin in record["pins"] if pin["role"] == "sink"})
    by_extresist = elmore(resistors, spread(own, total), drivers)
    by_length = elmore(resistors, spread({node: lengths.get(node, 0.0) for node in nodes}, total), drivers)
    far = max(sinks, key=lambda sink: (by_extresist[sink], sink))
    changes = [by_length[sink] / by_extresist[sink] - 1 for sink in sinks if by_extresist[sink] > 0]
    return {"net": net, "sinks": len(sinks), "far_sink": far, "far_extresist_ps": by_extresist[far] * 1e12,
            "far_length_ps": by_length[far] * 1e12, "far_change": by_length[far] / by_extresist[far] - 1,
            "worst_change": max(changes, key=abs)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder whose nets step has finished")
    parser.add_argument("--net", action="append", help="net (repeatable); default every net with extresist weights")
    args = parser.parse_args(argv)
    run = Path(args.run)
    names = args.net or [entry["name"] for entry in json.loads((run / "nets.json").read_text())["nets"]]
    print(f"{'net':<12} {'sinks':>5} {'far sink':<16} {'extresist (ps)':>14} {'plan length (ps)':>16} "
          f"{'far change':>10} {'worst sink':>10}")
    for net in names:
        try:
            row = compare(run, net)
        except FlowError as error:
            print(f"{net:<12} skipped: {error}")
            continue
        print(f"{row['net']:<12} {row['sinks']:>5} {row['far_sink']:<16} {row['far_extresist_ps']:>14.3f} "
              f"{row['far_length_ps']:>16.3f} {row['far_change']:>+10.2%} {row['worst_change']:>+10.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
