"""Plot of the model bench: the model's frequency against the transistors', and its error,
against vtune (doc/model_tt.png)."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, out):
    lv = np.genfromtxt(os.path.join(src, "model_levels.csv"), delimiter=",", names=True)
    tb = np.genfromtxt(os.path.join(src, "model_tables.csv"), delimiter=",", names=True)
    fig, ax = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    ax[0].plot(lv["vtune_v"], lv["f_transistor_ghz"], "o", label="transistors")
    ax[0].plot(lv["vtune_v"], lv["f_model_ghz"], "-", label="model")
    ax[0].axhspan(22.5, 25.5, color="g", alpha=0.1)
    ax[0].set_ylabel("f (GHz)")
    ax[0].legend(loc="upper left")
    ax[1].plot(lv["vtune_v"], lv["err_pct"], "o-")
    ax[1].axhline(0, color="k", lw=0.5)
    ax[1].set_ylabel("model error (%)")
    ax[2].plot(tb["vtune_v"], tb["leq_nh"], "-", label="L_eq (nH)")
    ax[2].plot(tb["vtune_v"], tb["q"] / 10, "-", label="Q / 10")
    ax[2].plot(tb["vtune_v"], tb["cap_ff"] / 50, "-", label="C / 50 fF")
    ax[2].set_ylabel("tables")
    ax[2].legend(loc="upper right", fontsize=7)
    ax[2].set_xlabel("vtune (V)")
    fig.suptitle("Kemflux model bench, tt (signoff sim signoff/kemflux.toml model --corner tt)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plot_model.py RUN_FOLDER OUT_PNG")
    main(sys.argv[1], sys.argv[2])
