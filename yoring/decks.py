"""ngspice decks of the characteriser: the cell's leakage at held inputs and one (slew, load) point."""

from yoring import measure

LEAD_NS = 0.1
MAX_STEP_PS = 1.0

# with the default trapezoidal rule the supply current rings by tens of nA after an edge
# and never comes within 1 % of a leakage of tens of pA; gear damps it
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 itl4=10"
# a tail run's steps grow to microseconds, and the default charge tolerance of 10 fC would let
# them skip over a leakage tail that carries a tenth of a femtocoulomb
TAIL_OPTIONS = "chgtol=1e-18"


def number(value):
    return f"{value:.6g}"


def header(corner, title, bias=None, tail=False):
    """Models, options and supplies, with each bias pin held at its share of VDD (1 for VDD, 0 for VSS).

    A tail run gets the tighter charge tolerance of TAIL_OPTIONS.
    """
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        ".include cell.spice",
        f".temp {number(corner.temp)}",
        f".option {OPTIONS}" + (f" {TAIL_OPTIONS}" if tail else ""),
        f"vVDD VDD 0 {number(corner.vdd)}",
        "vVSS VSS 0 0",
    ] + [f"v{pin} {pin} 0 {number(share * corner.vdd)}" for pin, share in (bias or {}).items()])


def control(analysis, vectors):
    return [
        ".control",
        "set num_threads=1",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"wrdata wave.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]


def leakage(cell, ports, corner, levels, supplies, stop_ns=5.0, bias=None):
    """Deck for the supply current with the inputs held at levels (name: 0 or 1)."""
    states = " ".join(f"{pin}={bit}" for pin, bit in levels.items())
    bias = bias or {}
    lines = [header(corner, f"{cell} leakage at {corner.name} {states}", bias)]
    for pin, bit in levels.items():
        lines.append(f"v{pin} {pin} 0 {number(corner.vdd if bit else 0.0)}")
    lines.append(f"xdut {' '.join(ports)} {cell}")
    outputs = [port for port in ports if port not in levels and port not in supplies and port not in bias]
    vectors = (["i(vVDD)"] + [f"i(v{pin})" for pin in levels] + [f"i(v{pin})" for pin in bias]
               + [f"v({pin})" for pin in outputs])
    lines += control(f"tran 0.05n {number(stop_ns)}n", vectors)
    return "\n".join(lines) + "\n"


def ramp_ns(slew_ns):
    """Whole ramp of an input whose 20-80 % time is the table slew."""
    low, high = measure.SLEW_LEVELS
    return slew_ns / (high - low)


def seconds(ns):
    """Time in ns as the deck writes it, and as seconds parsed back from that text."""
    text = f"{ns:.9g}n"
    return text, float(text[:-1]) * 1e-9


def analysis(stop, max_step_ns=None):
    """A transient to stop, its step no longer than MAX_STEP_PS or than max_step_ns when given."""
    if max_step_ns is None:
        return f"tran {number(MAX_STEP_PS)}p {stop}"
    return f"tran {number(MAX_STEP_PS)}p {stop} 0 {number(max_step_ns)}n"


def transient(cell, ports, corner, pin_in, pin_out, slew_ns, load_pf, window_ns, bias=None, max_step_ns=None):
    """Deck with one rising then one falling straight ramp on pin_in and a capacitor on pin_out.

    Returns the deck and the edges' start times and the stop time in seconds, as written.
    """
    ramp = ramp_ns(slew_ns)
    rise_start, rise_at = seconds(LEAD_NS)
    rise_end, _ = seconds(LEAD_NS + ramp)
    fall_start, fall_at = seconds(LEAD_NS + window_ns)
    fall_end, _ = seconds(LEAD_NS + window_ns + ramp)
    stop, stop_at = seconds(LEAD_NS + 2 * window_ns)
    vdd = number(corner.vdd)
    pwl = f"0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0"
    lines = [header(corner, f"{cell} {pin_in}->{pin_out} at {corner.name}, "
                            f"slew {number(slew_ns)} ns, load {number(load_pf)} pF", bias, max_step_ns is not None)]
    lines.append(f"v{pin_in} {pin_in} 0 pwl({pwl})")
    lines.append(f"c{pin_out} {pin_out} 0 {number(load_pf)}p")
    lines.append(f"xdut {' '.join(ports)} {cell}")
    vectors = [f"v({pin_in})", f"v({pin_out})", "i(vVDD)", f"i(v{pin_in})"]
    lines += control(analysis(stop, max_step_ns), vectors)
    return "\n".join(lines) + "\n", {"rise": rise_at, "fall": fall_at, "stop": stop_at}


def bias_charge(cell, ports, corner, pin, bias, inputs, ramp_ns=0.1, stop_ns=2.0):
    """Deck that ramps a bias pin from VSS to VDD with the inputs low and any other bias pin held."""
    level = number(corner.vdd)
    others = {name: share for name, share in bias.items() if name != pin}
    lines = [header(corner, f"{cell} {pin} charge at {corner.name}", others)]
    start, start_at = seconds(LEAD_NS)
    end, _ = seconds(LEAD_NS + ramp_ns)
    lines.append(f"v{pin} {pin} 0 pwl(0 0 {start} 0 {end} {level})")
    lines += [f"v{name} {name} 0 0" for name in inputs]
    lines.append(f"xdut {' '.join(ports)} {cell}")
    stop, stop_at = seconds(stop_ns)
    lines += control(f"tran {number(MAX_STEP_PS)}p {stop}", [f"i(v{pin})"])
    return "\n".join(lines) + "\n", {"start": start_at, "stop": stop_at}
