"""Loop-filter capacitance at the corner"""

from ledtrim import measure, spice
from ledtrim.measure import MeasureError

PROBE_CURRENT = 1e-6
FIRST_READ = 1e-9
LAST_READ = 10e-6
TEST_CHARGE = 50e-15


def capacitances(corner, folder):
    """C1 and C2 of loop_filter at the corner, from a known current into VCTRL.

    C2 is the slope over the first nanosecond, before R1 passes any notable
    current. C1 follows from the charge balance once C1 has taken the charge.
    """
    deck = "\n".join([
        "* loop filter capacitance",
        corner.preamble(),
        "xlf VCTRL 0 loop_filter",
        f"iprobe 0 VCTRL pwl(0 0 10n 0 10.001n {PROBE_CURRENT})",
        ".ic v(VCTRL)=0 v(xlf.vc1)=0",
        ".control",
        "save v(VCTRL) v(xlf.vc1)",
        f"tran 0.1n {10.001e-9 + LAST_READ:.6e} 0 20n uic",
        f"meas tran early find v(VCTRL) at={10.001e-9 + FIRST_READ:.6e}",
        f"meas tran late_ctrl find v(VCTRL) at={10.001e-9 + LAST_READ:.6e}",
        f"meas tran late_c1 find v(xlf.vc1) at={10.001e-9 + LAST_READ:.6e}",
        ".endc",
        ".end",
    ]) + "\n"
    found, _ = spice.run(folder, "filter_capacitance", deck)
    for name in ("early", "late_ctrl", "late_c1"):
        if name not in found:
            raise MeasureError(f"filter capacitance run printed no {name}")
    c2 = PROBE_CURRENT * FIRST_READ / found["early"]
    c1 = (PROBE_CURRENT * LAST_READ - c2 * found["late_ctrl"]) / found["late_c1"]
    if not (0.05e-12 < c2 < 5e-12 and 10e-12 < c1 < 40e-12):
        raise MeasureError(f"filter capacitances out of range: C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF")
    return c1, c2


def readback_error_pct(corner, folder, c1, c2):
    """Error of a known 50 fC pulse read back as C1 V(C1) + C2 V(VCTRL) after it has shared out."""
    amplitude = 25e-6
    width = TEST_CHARGE / amplitude
    deck = "\n".join([
        "* loop filter charge read-back",
        corner.preamble(),
        "xlf VCTRL 0 loop_filter",
        f"ipulse 0 VCTRL pwl(0 0 10n 0 10.01n {amplitude} {10.01e-9 + width - 10e-12:.6e} {amplitude} {10.01e-9 + width:.6e} 0)",
        ".ic v(VCTRL)=0 v(xlf.vc1)=0",
        ".control",
        "save v(VCTRL) v(xlf.vc1)",
        "tran 10p 3u 0 5n uic",
        "meas tran end_ctrl find v(VCTRL) at=3u",
        "meas tran end_c1 find v(xlf.vc1) at=3u",
        ".endc",
        ".end",
    ]) + "\n"
    found, _ = spice.run(folder, "filter_readback", deck)
    if "end_ctrl" not in found or "end_c1" not in found:
        raise MeasureError("filter read-back run printed no voltages")
    charge = measure.filter_charge(found["end_c1"], found["end_ctrl"], c1, c2)
    return abs(charge / TEST_CHARGE - 1) * 100
