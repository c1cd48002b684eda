"""Worst follower-loop phase margin of the conveyor core, from the loop gains that the corestab deck wrote."""
import sys

from quadosc.post import report
from quadosc.stability import LOOPS, stability


def core_stability(folder):
    figures = stability(folder)
    figures["pm_min_deg"] = min(figures[f"pm_{loop}_deg"] for loop in LOOPS)
    return figures


def main(argv):
    return report("corestab", core_stability)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
