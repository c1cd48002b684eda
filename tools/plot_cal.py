"""Plot v1, v2 and done of a calibration run: python3 -m tools.plot_cal RUN_FOLDER OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from quadosc.post import read_columns


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    time, wave = read_columns(Path(argv[1]) / "cal_wave.txt", ["v1", "v2", "done"])
    microseconds = time * 1e6

    figure, (whole, detail) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=90)
    whole.plot(microseconds, wave["v1"], linewidth=0.3, label="v1")
    whole.plot(microseconds, wave["v2"], linewidth=0.3, label="v2")
    whole.plot(microseconds, wave["done"], linewidth=1.0, label="done")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="upper left", fontsize="small")
    whole.set_title("calibration at tt, extracted conveyors")

    # last 1 us, where the quadrature is read
    last = microseconds >= microseconds[-1] - 1.0
    detail.plot(microseconds[last], wave["v1"][last], label="v1")
    detail.plot(microseconds[last], wave["v2"][last], label="v2")
    detail.set_xlabel("time (us)")
    detail.set_ylabel("V")
    detail.legend(loc="upper left", fontsize="small")

    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
