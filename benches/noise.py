# ==============================================================================
# noise.py        random-jitter budget of the locked loop at tt
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

# model/ goes ahead of this script's folder, so that noise is the budget in
# model/noise.py and not this file.
sys.path.insert(0, str(ROOT / "model"))
import model
import noise
from spice import Corner, cpu_seconds, report, stage

TARGET    = 4.0e9
REFERENCE = TARGET / model.RATIO


def lock_point(corner):
    """Band that the search chooses at vmid, the control voltage for the
    target in it, and the oscillator gain there."""
    band, counted = model.search_at_vmid(corner, TARGET, "search")
    points = model.curve(corner, band, {corner.vmid: counted[band]}, TARGET, "curve")
    vctrl = model.control_for(points, TARGET)
    return band, vctrl, model.gain_at(points.items(), vctrl)


def main():
    corner = Corner("noise")
    try:
        with stage("noise", "band search and curve"):
            band, vctrl, kvco = lock_point(corner)
        with stage("noise", "impedance"):
            freqs, impedance, load = model.impedance(corner, band, vctrl, "impedance")
        with stage("noise", "pump gain"):
            icp = model.charge_slope(corner)
        figures = noise.budget(corner, band, vctrl, kvco, freqs, impedance, icp, load, REFERENCE)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"noise: {error}")

    report("band", band)
    report("vctrl_v", vctrl)
    report("kvco_mhz_per_v", kvco / 1e6)
    report("pump_gain_ua", icp * 1e6)
    report("vctrl_load_pf", load * 1e12)
    for name, value in figures.items():
        report(name, value)
    report("cpu_total_s", cpu_seconds())


if __name__ == "__main__":
    main()
