"""Replica bench: the trim search alone, to its first passing code."""

from benches import harness


def search(where):
    """The search to its first passing code, its figures printed, started with the replica lines out of step."""
    # The heavy replica line starts high and the early one low, the pairing that once kept STB from firing.
    return harness.report_search(harness.run_search(where, heavy=1, early=0, stop=True), where.vdd)


def main():
    search(harness.conditions())


if __name__ == "__main__":
    harness.run_bench(main, "replica")
