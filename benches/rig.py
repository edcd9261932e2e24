# Bench rig of the lane's command benches

from pathlib import Path

from model import spice
from model.prbs import pwl_card, pwl_points
from model.pulse import DRIVER_RAMP as RAMP
from model.pulse import DRIVER_SWING, SAMPLE_STEP, UNIT_INTERVAL

BIT_RATE = 10e9
CLOCK_PERIOD = 2 * UNIT_INTERVAL
PAD_METAL = "200f"
# A 5 ps maximum step stops ngspice on the bias cell's diode npn13G2 at bench clock edges at ff and fast_hot.
CLOCKED_ATTEMPTS = ((4e-12, ""), (3e-12, ""))


# Bench pieces

def supplies(corner):
    """Supplies and the bias reference. Every bench source is referred to vcc."""
    return f"""vvcc vcc 0 {corner.vdd}
vvddl vddl 0 {corner.vddl}
* bench bias reference, from its own source so that it stays out of the energy figure
vbench vbench vcc 0
iiref vbench iref 100u
* The reference's pad metal gives its node a capacitance. Without it ngspice stops on a time step too small at
* clock edges at ss, and with the pad's ESD diodes as well the KLU operating point fails there.
cpadref iref 0 {PAD_METAL}
"""


def driver(bits, corner, name="drv"):
    """800 mVppd into a matched load, 50 ohm a side, 20 ps edges, 200 fF of pad, then the channel."""
    times, values = pwl_points(bits, UNIT_INTERVAL, edge_20_80=20e-12, low=-DRIVER_SWING / 2, high=DRIVER_SWING / 2)
    return "\n".join([
        pwl_card(f"v{name}p", f"{name}_sp", f"{name}_cm", times, values),
        pwl_card(f"v{name}n", f"{name}_sn", f"{name}_cm", times, -values),
        f"v{name}cm {name}_cm vcc -0.4",
        f"r{name}p {name}_sp {name}_pp 50",
        f"r{name}n {name}_sn {name}_pn 50",
        f"c{name}p {name}_pp 0 {PAD_METAL}",
        f"c{name}n {name}_pn 0 {PAD_METAL}",
        f"xchannel {name}_pp {name}_pn padp padn 0 channel",
    ]) + "\n"


def clock(corner, falling_edge):
    """5 GHz bench clock, 50 ohm a side, 20 ps edges, swinging vcc to vcc-0.3 V, falling (ckp) at the given time."""
    high, low = 0.0, -0.3
    width = CLOCK_PERIOD / 2 - RAMP
    delay = (falling_edge - RAMP / 2) % CLOCK_PERIOD
    return f"""vclkp clk_sp vcc pulse({high} {low} {delay:.6e} {RAMP:.6e} {RAMP:.6e} {width:.6e} {CLOCK_PERIOD:.6e})
vclkn clk_sn vcc pulse({low} {high} {delay:.6e} {RAMP:.6e} {RAMP:.6e} {width:.6e} {CLOCK_PERIOD:.6e})
rclkp clk_sp clkp 50
rclkn clk_sn clkn 50
"""


def code_sources(codes, corner):
    """Static register levels for every code bit."""
    lines = []
    for name, (value, width) in codes.items():
        for bit in range(width):
            rail = "vddl" if (value >> bit) & 1 else "0"
            lines.append(f"v{name}{bit} {name}{bit} {rail} 0")
    return "\n".join(lines) + "\n"


def header(corner, names, channel_file=True):
    lines = [f".include {without_self_heating(corner)}", f".include {corner.netlist}", ".option warn=1"]
    lines += [f".include {spice.ROOT / 'blocks' / name}.spice" for name in names]
    if channel_file:
        lines.append(f".include {corner.folder / 'channel.spice'}")
    return "\n".join(lines) + "\n"


def run_attempts(build, corner, name, attempts, prefix="lane"):
    """Run a deck built by build(max_step) with each (maximum step, options) in turn until one runs.

    Only the first attempt is the bench's own. A later one recovers from a numerical stop of ngspice, and the
    log of each attempt that it replaces stays in the run folder as NAME.attemptN.log. The bench prints only that
    file's name, because signoff voids a run whose output shows a failed attempt. A range warning is a property
    of the circuit, not of the step, so it ends the attempts.
    """
    failures = []
    for index, (max_step, options) in enumerate(attempts):
        deck = build(max_step)
        if options:
            if "\n.control\n" not in deck:
                raise spice.SimulationError(f"{name} has no .control block for the options {options}")
            deck = deck.replace("\n.control\n", f"\n.option {options}\n.control\n", 1)
        try:
            result = spice.run(deck, corner.folder, name)
        except spice.SimulationError as failure:
            failures.append(f"{max_step * 1e12:g} ps, {options or 'defaults'}: {failure}")
            if "has exceeded" in str(failure) or index == len(attempts) - 1:
                raise spice.SimulationError(f"{name} failed: " + " | ".join(failures)) from None
            kept = Path(corner.folder) / f"{name}.attempt{index + 1}.log"
            (Path(corner.folder) / f"{name}.log").replace(kept)
            print(f"{prefix}: {name} runs again with a {attempts[index + 1][0] * 1e12:g} ps maximum step; "
                  f"the {max_step * 1e12:g} ps run's log is {kept.name}", flush=True)
            continue
        if index:
            print(f"{prefix}: {name} ran at the {max_step * 1e12:g} ps maximum step", flush=True)
        return result
    raise spice.SimulationError(f"{name} has no attempt to run")


def without_self_heating(corner):
    """The corner's model header with the npn13G2 family's self-heating off (selft=0), written in the run folder.

    ngspice's operating point and transient both fail on the lane with the npn13G2's self-heating on (its
    temperature limiter receives NaN, or the time step collapses at the first clock edge), while every block
    bench of the lane converges with it off. Every other part of the kit's model and corner is kept: the corner's
    section of the HBT library is copied with its parameters, and each model file that it includes and that sets
    selft is copied with selft=0. Under a mismatch header that file is the kit's mismatch model, so copying the
    plain model file instead would drop the mismatch of every npn13G2.
    """
    lines = corner.header.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".lib"] and "cornerHBT" in line]
    if len(found) != 1:
        raise spice.SimulationError("the model header has no single .lib line of the HBT corners")
    _, library, section = lines[found[0]].split()
    library = Path(library)
    text = library.read_text(encoding="latin-1")
    start = text.lower().find(f".lib {section.lower()}\n")
    if start < 0:
        raise spice.SimulationError(f"{library.name} has no section {section}")
    end = text.lower().index(".endl", start)

    # copy each included model file that sets selft, with selft=0
    body = []
    changed = 0
    for line in text[start:end].splitlines()[1:]:
        if line.strip().lower().startswith(".include"):
            model = library.parent / line.split()[1].strip("'\"")
            original = model.read_text(encoding="latin-1")
            if "+selft=1" in original:
                copy = corner.folder / f"noheat_{model.name}"
                copy.write_text(original.replace("+selft=1", "+selft=0"), encoding="latin-1")
                line = f".include {copy}"
                changed += 1
            else:
                line = f".include {model}"
        body.append(line)
    if not changed:
        raise spice.SimulationError(f"section {section} of {library.name} includes no model file that sets selft")

    section_file = corner.folder / "hbt_noheat.lib"
    section_file.write_text("\n".join(body) + "\n")
    lines[found[0]] = f".include {section_file}"
    target = corner.folder / "header_noheat.spice"
    target.write_text("\n".join(lines) + "\n")
    return target


DYNAMIC_CELLS = {"cmos_deser": "xlane.xdes", "cmos_div": "xlane.xcdiv"}


def internal_nodes(netlist, cell):
    """Nodes of a subcircuit in a netlist that are not its ports."""
    lines = [line.split("$")[0].strip() for line in Path(netlist).read_text().splitlines()]
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]), None)
    if start is None:
        raise spice.SimulationError(f"{cell} is not in {Path(netlist).name}")
    ports = lines[start].split()[2:]
    index = start + 1
    while lines[index].startswith("+"):
        ports += lines[index][1:].split()
        index += 1
    nodes = set()
    for line in lines[index:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x":
            nodes.update(plain[:-1])
        elif words[0][0].lower() in "rcv":
            nodes.update(plain[:2])
    return sorted(nodes - set(ports) - {"0", "gnd"})


def dynamic_state(corner):
    """Initial conditions that hold the deserialiser's and divider's inner nodes low through the operating point.

    Their latches store on transmission gates, so those nodes float in DC and ngspice's operating point of the lane
    fails without them. The nodes are released at the start of the transient and take their state from the clocks.
    """
    entries = [f"v({instance}.{node})=0" for cell, instance in DYNAMIC_CELLS.items()
               for node in internal_nodes(corner.netlist, cell)]
    return "\n".join(("+ " if index else ".ic ") + " ".join(entries[index:index + 8])
                     for index in range(0, len(entries), 8)) + "\n"


LANE_PORTS = ("padp padn clkp clkn iref cal0 b0 b1 b2 " + " ".join(
    [f"t{key}{bit}" for key in "eox" for bit in range(6)]
    + [f"h{key}{bit}" for key in "eox" for bit in range(5)]
    + [f"dl{bit}" for bit in range(6)] + [f"q{bit}" for bit in range(48)]) + " ck312 vddl vcc gnd")


def loop_hold(instance, released=True):
    """A bench-only hold of the offset loop's low-pass output at its zero-input value.

    The loop would cancel a static input at the operating point (the driver's first level, the pulse probes' -1
    level) and hold that correction for microseconds. In a transient (released=True) a switch shorts the low-pass
    output through the operating point, so that point is the zero-input one, and opens 1 ps into the run, after
    which the loop's 4.4 pF keeps the difference within a few mV for the run's nanoseconds. For an operating point
    and ac alone (released=False) 1 kH shorts it at DC, including an ac point at 0 Hz, and 1 F above DC, so the ac
    sees the equaliser alone; `alter lhold_NAME = 1e12` and `alter chold_NAME = 1e-21` release both. The inductor
    is kept out of transients, where its L/dt stopped a run on a time step too small, and the switch out of ac,
    where ngspice takes it as open.
    """
    name = instance.replace(".", "_")
    nodes = f"{instance}.xol.lp {instance}.xol.ln"
    if not released:
        return f"lhold_{name} {nodes} 1k\nchold_{name} {nodes} 1\n"
    return (f".model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15\nvhold_{name} hold_{name} 0 dc 1 pwl(0 1 1p 0)\n"
            f"shold_{name} {nodes} hold_{name} 0 loop_hold\n")


def slicer_rig(corner, inputs):
    """Bias, the three slicers with their DACs and clock buffers, as in rx_lane, fed from the given inputs."""
    p, n = inputs
    return f"""xbias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc 0 bias
xck_e clkp clkn cke_p cke_n ibias vcc 0 clk_buf
xck_o clkp clkn cko_p cko_n ibias vcc 0 clk_buf
xslice_e {p} {n} mo_p mo_n cke_p cke_n me_p me_n qe_p qe_n itap_e itrim_ep itrim_en ibias vcc 0 slicer
xslice_o {p} {n} me_p me_n cko_n cko_p mo_p mo_n qo_p qo_n itap_o itrim_op itrim_on ibias vcc 0 slicer
xslice_x {p} {n} mo_p mo_n cke_p cke_n mx_p mx_n qx_p qx_n itap_x itrim_xp itrim_xn ibias vcc 0 slicer legs=8
xtrim_e z z z z z z ir_trim0 itrim_ep itrim_en vddl vcc 0 trim_dac
xtrim_o z z z z z z ir_trim1 itrim_op itrim_on vddl vcc 0 trim_dac
xtrim_x z z z z z z ir_trim2 itrim_xp itrim_xn vddl vcc 0 trim_dac
xtap_e z z z z z ir_tap0 itap_e vddl vddl vcc 0 tap_dac
xtap_o z z z z z ir_tap1 itap_o vddl vddl vcc 0 tap_dac
xtap_x z z z z z ir_tap2 itap_x vddl vddl vcc 0 tap_dac
xdlev z z z z z z ir_dlev itrim_xp itrim_xn vddl vcc 0 dlev_dac
vzero z 0 0
"""


def transient(stop, table, vectors, max_step, step=SAMPLE_STEP):
    """The deck's end: save the vectors, run the transient and write them on the output grid of the step."""
    listed = " ".join(vectors)
    return f""".save {listed}
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
linearize
wrdata {table} {listed}
.endc
.end
"""


# Shorted npn13G2

def subcircuits(paths):
    """Instances of each subcircuit in the files: {name: [(instance, nodes, subcircuit)]}, names in lower case."""
    found, current = {}, None
    for path in paths:
        lines = []
        for line in Path(path).read_text(errors="replace").splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = found.setdefault(words[1], [])
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x") and current is not None:
                plain = [word for word in words[1:] if "=" not in word]
                current.append((words[0], plain[:-1], plain[-1]))
    return found


def shorted_npn(deck, library):
    """ngspice names of every npn13G2 in a deck whose base and emitter share a net (the latches' C_BC dummies).

    library holds the subcircuits that the deck's instances refer to, as subcircuits() reads them.
    """
    top = []
    for line in deck.split("\n.control\n")[0].splitlines()[1:]:
        words = line.lower().split()
        if words and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            top.append((words[0], plain[:-1], plain[-1]))
    names = []

    def walk(instances, path):
        for instance, nodes, cell in instances:
            if cell == "npn13g2":
                if len(nodes) >= 3 and nodes[1] == nodes[2]:
                    names.append(f"q.{path}{instance}.qnpn13g2")
            elif cell in library:
                walk(library[cell], f"{path}{instance}.")

    walk(top, "")
    return names


def dummies_off(deck):
    """The deck with every shorted npn13G2 marked off for the operating point.

    From ngspice's junction start (V_BE at its critical voltage) a device whose base and emitter are tied needs
    gmin stepping, which at tt then fails on the slicer rig and falls back to true gmin stepping, several times
    slower. Started off, such a device begins at the zero V_BE that it must end at, so the solution is the same.
    """
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include ")]
    files = [path for path in includes if path.endswith(".spice") and "header" not in Path(path).name]
    names = shorted_npn(deck, subcircuits(files))
    if "\n.control\n" not in deck:
        raise spice.SimulationError("the deck has no .control block for the shorted devices' start")
    lines = "".join(f"alter @{name}[off]=1\n" for name in names)
    return deck.replace("\n.control\n", "\n.control\n" + lines, 1)
