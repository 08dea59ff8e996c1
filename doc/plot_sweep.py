"""Plot of the sweep bench: frequency, tuning gain, swing and the three gate drives against
vtune (doc/sweep_tt.png)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, out):
    d = np.genfromtxt(src, delimiter=",", names=True)
    vt, f, sw = d["vtune_v"], d["f_ghz"], d["swing_v"]
    vm = 0.5 * (vt[:-1] + vt[1:])
    k = np.diff(f) / np.diff(vt)
    fig, ax = plt.subplots(4, 1, figsize=(6, 8.5), sharex=True)
    ax[0].plot(vt, f, "o-")
    ax[0].axhspan(22.5, 25.5, color="g", alpha=0.1, label="band 22.5 to 25.5 GHz")
    ax[0].set_ylabel("f (GHz)")
    ax[0].legend(loc="upper left")
    ax[1].step(vm, k, where="mid")
    ax[1].set_ylabel("Kvco (GHz/V)")
    ax[2].plot(vt, sw, "s-")
    ax[2].axhspan(0.4, 0.9, color="g", alpha=0.1)
    ax[2].set_ylabel("core swing (V pk diff)")
    for n in (1, 2, 3):
        ax[3].plot(vt, d[f"vg{n}_v"], "o-", ms=3, label=f"vg{n} (switch s{n})")
    ax[3].set_ylabel("gate drive (V)")
    ax[3].legend(loc="upper left", fontsize=7)
    ax[3].set_xlabel("vtune (V)")
    fig.suptitle("Kemflux sweep bench, tt, kf_core and kf_seg extracted (signoff sim ... sweep --corner tt)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plot_sweep.py STEPS_CSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
