"""Every loop of the closed channel broken where it closes, at code 7 in normal mode."""

from etalif import channel, loops, measure, sim


def main():
    name = "loops"
    nodes = loops.shared_nodes()
    log = sim.run(name, loops.deck(name, nodes))

    # the bias block also has a zero-current state, so its unit current is checked at every run
    low, high = loops.REFERENCE_UA
    for run, current in sim.values(log, loops.reference_names()).items():
        if not low <= current <= high:
            raise measure.MeasureError("%s is %.3g uA, outside %g to %g uA: the bias block is not up"
                                       % (run, current, low, high))

    figures = loops.figures(loops.loop_gains(sim.corner()["folder"], name))
    splits = {split + "_pct": 100 * value for split, value in sim.values(log, loops.split_names(nodes)).items()}
    channel.print_figures(figures | splits)


if __name__ == "__main__":
    channel.run_bench(main, "stability")
