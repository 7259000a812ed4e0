from murva import ngspice

UI = 625e-12
CK800_PERIOD = 2 * UI
CK200_PERIOD = 8 * UI
CLOCK_START = 0.2e-9   # first rising edge of the bench clock
CLOCK_EDGE = 60e-12
INCLUDE = ngspice.ROOT / "benches" / "include"


def supply(name, value="{vdd}"):
    return f"v{name} {name} 0 {value}"


def digital(name, node, level, ramp=True):
    """A static control line through 200 ohm, standing in for a register bit.

    Lines that are set rise from 0 during the first 200 ps, as registers do after reset. A
    transient that starts with the driver already on fails to take its first step.
    """
    value = ("pwl(0 0 100p 0 200p {vdd})" if ramp else "{vdd}") if level else "0"
    return [f"v{name} {name}_drive 0 {value}", f"r{name} {name}_drive {node} 200"]


def bus(node, width):
    """Bench nets of a bus, most significant first; ngspice's control language cannot name node[k]."""
    return " ".join(f"{node}_{bit}" for bit in reversed(range(width)))


def bus_lines(prefix, width, value, ramp=True):
    lines = []
    for bit in range(width):
        lines += digital(f"{prefix}{bit}", f"{prefix}_{bit}", (value >> bit) & 1, ramp)
    return lines


def iref_sources(pins):
    """The bench bias block's current into each (pin, supply) pair."""
    lines = [f".include {INCLUDE / 'iref_source.spice'}"]
    return lines + [f"xiref_{pin} {supply} {pin} iref_source" for pin, supply in pins]


def clock_source(node):
    """800 MHz bench clock, 0 to VDD, 60 ps edges, 50% duty, through 50 ohm."""
    high = UI - CLOCK_EDGE
    return [f"vck800 {node}_drive 0 pulse(0 {{vdd}} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CK800_PERIOD})",
            f"rck800 {node}_drive {node} 50"]


def echo_lines(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def release_models():
    return [".model switch_high sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)",
            ".model switch_low sw(vt={-vdd/2} vh=0.05 ron=100 roff=1e12)"]


def release_flops(name, clock, request, output, stages):
    """Bench stand-in for the logic's reset release: flops that move just after a falling clock edge.

    Each flop is two sampling switches on small capacitors, the master closed while the clock is
    high and the slave while it is low. XSPICE flops would do, but ngspice then cuts trtol to 1 for
    the whole deck and the lane runs a third slower.
    """
    lines = []
    data = request
    for stage in range(stages):
        master, slave = f"{name}_master{stage}", f"{name}_slave{stage}"
        lines += [f"s{name}_m{stage} {data} {master} {clock} 0 switch_high", f"c{name}_m{stage} {master} 0 10f",
                  f"e{name}_m{stage} {master}_buffer 0 {master} 0 1",
                  f"s{name}_s{stage} {master}_buffer {slave} 0 {clock} switch_low", f"c{name}_s{stage} {slave} 0 10f",
                  f"e{name}_s{stage} {slave}_buffer 0 {slave} 0 1"]
        data = f"{slave}_buffer"
    lines.append(f"r{name}_out {data} {output} 200")
    return lines
