"""Deck fragments shared by the command benches"""

import pathlib

from ledtrim import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "spice" / "ledtrim_analog.spice"
TRIM = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")
OFFSET = ("OFFSET0", "OFFSET1")
DEFAULT_OFFSET = 1
CORE = "xcore IREF UPB DN UP DNB {cal} TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OUT VDD 0 ledtrim_core\n"
BUFFER = "sky130_fd_sc_hd__buf_2"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_2"


def supplies():
    """Macro and bench supplies, and IREF from a 10 uA PMOS mirror as in pump_dc.

    The mirror's diode leg hangs on the bench supply, so the macro supply
    counts IREF once, as a source at VDD would.
    """
    return ("vdd VDD 0 {vdd}\n"
            "vbench VBENCH 0 {vdd}\n"
            "iref_bench iref_diode 0 10u\n"
            "xiref_diode iref_diode iref_diode VBENCH VBENCH sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16\n"
            "xiref_out IREF iref_diode VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16\n")


def buffered(name, node, level):
    """A static logic level reaching a macro pin through a kit buffer."""
    return (f"v{name} {name}_drive 0 dc {level}\n"
            f"xbuffer_{name} {name}_drive 0 0 VDD VDD {node} {BUFFER}\n")


def clock_drivers():
    """REF and DIV from the PWL nodes ref_pwl and div_pwl through 50 ohm and a kit clock buffer each."""
    lines = []
    for name in ("ref", "div"):
        lines.append(f"r{name}_source {name}_pwl {name}_drive 50\n")
        lines.append(f"xclock_{name} {name}_drive 0 0 VBENCH VBENCH {name.upper()} {CLOCK_BUFFER}\n")
    return "".join(lines)


def code_levels(code, vdd="{vdd}"):
    """Logic levels of TRIM3..TRIM0 for a code."""
    return {pin: (vdd if code >> bit & 1 else "0") for bit, pin in enumerate(TRIM)}


def offset_levels(setting, vdd="{vdd}"):
    """Logic levels of OFFSET1..OFFSET0 for a setting from 0 (off) to 3."""
    if setting not in range(4):
        raise measure.MeasureError(f"offset setting {setting} is not 0 to 3")
    return {pin: (vdd if setting >> bit & 1 else "0") for bit, pin in enumerate(OFFSET)}


def offset_sweep(vdd, source=lambda pin: f"v{pin.lower()}"):
    """Control lines that print dn_setting0..3, DN's current out of OUT held on vhold at each offset setting.

    source(pin) names the voltage source that sets an OFFSET pin; DN must be
    on, UP off and CAL low.
    """
    lines = []
    for setting in range(4):
        lines += [f"alter {source(pin)} dc = {level}" for pin, level in offset_levels(setting, vdd).items()]
        lines += ["op", "let dn_setting = -i(vhold)", f"echo \"dn_setting{setting} = $&dn_setting\""]
    return lines


def offset_ratios(found):
    """DN's current at settings 1 to 3 over its current with the offset off, less one, from offset_sweep's figures."""
    currents = [found.get(f"dn_setting{setting}") for setting in range(4)]
    if None in currents:
        raise measure.MeasureError(f"the offset sweep printed DN currents {currents}")
    if not currents[0] > 0:
        raise measure.MeasureError(f"DN's current with the offset off reads {currents[0]:.4g} A")
    return {setting: currents[setting] / currents[0] - 1 for setting in (1, 2, 3)}


def core(cal="CAL"):
    """The ledtrim_core instance of the command benches, its CAL pin on the named node."""
    return CORE.format(cal=cal)


def core_at_mid(cal=0, offset=0):
    """ledtrim_core with UP and DN held on and OUT held at VDD/2, TRIM and OFFSET on buffered sources."""
    lines = [supplies(), core()]
    lines.append(buffered("upb", "UPB", "0") + buffered("up", "UP", "{vdd}"))
    lines.append(buffered("dn", "DN", "{vdd}") + buffered("dnb", "DNB", "0"))
    lines.append(buffered("cal", "CAL", "{vdd}" if cal else "0"))
    lines += [buffered(pin.lower(), pin, "0") for pin in TRIM]
    lines += [buffered(pin.lower(), pin, level) for pin, level in offset_levels(offset).items()]
    lines.append("vhold OUT 0 dc {vdd/2}\n")
    return "".join(lines)


def code_search(corner, folder, title, circuit, source):
    """Best trim code at VDD/2 by a DC operating point at each of the sixteen codes.

    circuit holds the pump output at VDD/2 on vhold; source(pin) names the
    voltage source that sets a TRIM pin.
    """
    control = [".control", "save i(vhold)"]
    for code in range(16):
        for pin, level in code_levels(code, corner.vdd).items():
            control.append(f"alter {source(pin)} dc = {level}")
        control += ["op", "let mismatch = i(vhold) * 1e6", f"echo \"code{code}_ua = $&mismatch\""]
    control += [".endc", ".end"]
    deck = f"* {title}\n" + corner.preamble() + circuit + "\n".join(control) + "\n"
    found, _ = spice.run(folder, "code_search", deck)
    missing = [code for code in range(16) if f"code{code}_ua" not in found]
    if missing:
        raise measure.MeasureError(f"code search printed no mismatch for codes {missing}")
    mismatches = [found[f"code{code}_ua"] for code in range(16)]
    return measure.best_code(mismatches), mismatches


def best_code(corner, folder):
    """Best trim code at VDD/2 on the core alone."""
    return code_search(corner, folder, "trim code search at VDD/2", core_at_mid(), lambda pin: f"v{pin.lower()}")
