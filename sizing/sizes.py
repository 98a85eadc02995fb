import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing.tables import Device, Inverter, Switch  # noqa: E402

CIRCUITS = ROOT / "circuits"
VDD = 0.70
HEADROOM = 0.15
F_TOP = 7.5e9
F_LOCK_MAX = 5.0e9
TAP_SLOPE = 0.030
TAP_LOAD = 2.0 + 0.15 + 2.5
PUMP_GM = 4.5
STAGES = 4
FABRIC_LOAD_FF = 150.0
AGREE = (0.67, 1.5)
WEAK_INVERSION_GM_ID = 25
PRESET_TIME_NS = 100.0
PRESET_ERROR = 0.005

DEVICE_LINE = re.compile(r"^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.IGNORECASE)
PASSIVE_LINE = re.compile(r"^([RC]\w+)\s+(\S+)\s+(\S+)\s+\{?\s*([\d.]+)\s*([fpnkm]?)", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3, "m": 1e-3, "": 1.0}
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)", re.IGNORECASE)
CLAIMED_FINS = re.compile(r"^(\d+)\s+fins?\b")
CLAIMED_DENSITY = re.compile(r"(\d+(?:\.\d+)?)\s*uA a fin")
CLAIMED_GATE = re.compile(r"gate load (?:of |about |near )?(\d+(?:\.\d+)?)\s*fF|(\d+(?:\.\d+)?)\s*fF of gate",
                          re.IGNORECASE)
CLAIMED_RON = re.compile(r"Ron (?:near|about|of)?\s*(\d+(?:\.\d+)?)\s*(k?)ohm", re.IGNORECASE)
RAILS = {"vss": 0.0, "0": 0.0, "vdd": VDD}


@dataclass
class Transistor:
    block: str
    name: str
    drain: str
    gate: str
    source: str
    model: str
    nfin: int
    reason: str
    stack: int = 1

    @property
    def polarity(self):
        return self.model[:4].lower()


class Report:
    def __init__(self):
        self.disagreements = []
        self.skipped = []

    def skip(self, text):
        print(f"  skipped, {text}")
        self.skipped.append(text)

    def line(self, text):
        print(text)

    def compare(self, label, drawn, wanted, unit, note="", rule="near", kind="drawn", reference="from the table"):
        """A near rule accepts the AGREE band around the table value, least only its lower bound, most no excess."""
        ratio = drawn / wanted if wanted else math.inf
        agrees = {"near": AGREE[0] <= ratio <= AGREE[1], "least": ratio >= AGREE[0], "most": ratio <= 1.0}[rule]
        verdict = "agrees" if agrees else f"disagrees ({ratio:.2g}x)"
        text = f"{label}: {drawn:.3g} {unit} {kind}, {wanted:.3g} {unit} {reference}, {verdict}"
        if note:
            text += f" ({note})"
        print("  " + text)
        if not agrees:
            self.disagreements.append(text)


@dataclass
class Passive:
    name: str
    plus: str
    minus: str
    value: float


def read_passives(block, directory=CIRCUITS):
    path = Path(directory) / f"{block}.sp"
    passives = []
    for line in path.read_text().splitlines():
        match = PASSIVE_LINE.match(line.partition("$")[0].strip())
        if match:
            value = float(match.group(4)) * SUFFIX[match.group(5).lower()]
            passives.append(Passive(match.group(1), match.group(2), match.group(3), value))
    return passives


def read_block(block, directory=CIRCUITS):
    path = Path(directory) / f"{block}.sp"
    if not path.is_file():
        return None
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        body, _, reason = line.partition("$")
        body = body.strip()
        if body.startswith("+"):
            raise SystemExit(f"{path}:{number}: continuation lines are not read")
        if not body[:1].lower() == "n":
            continue
        match = DEVICE_LINE.match(body)
        if not match:
            raise SystemExit(f"{path}:{number}: device line not understood: {body}")
        nfin = NFIN.search(match.group(7))
        if not nfin:
            raise SystemExit(f"{path}: {match.group(1)} has no nfin")
        devices.append(Transistor(block, match.group(1), match.group(2), match.group(3), match.group(4),
                                  match.group(6).lower(), int(nfin.group(1)), reason.strip()))
    for device in devices:
        device.stack = stack_depth(device, devices)
    return devices


def stack_depth(device, devices):
    """Series devices sharing one gate act as one device of longer channel."""
    depth = 1
    for direction in ("down", "up"):
        current = device
        while True:
            if direction == "down":
                following = [d for d in devices if d.drain == current.source and d.gate == current.gate]
            else:
                following = [d for d in devices if d.source == current.drain and d.gate == current.gate]
            following = [d for d in following
                         if d is not current and d.polarity == current.polarity and d.nfin == current.nfin]
            if len(following) != 1 or current.source in RAILS and direction == "down":
                break
            current = following[0]
            depth += 1
    return depth


def source_level(device):
    if device.source in RAILS:
        return RAILS[device.source], f"on {device.source}"
    return VDD / 2, "mid-rail assumed"


def find(devices, name):
    for device in devices or []:
        if device.name.lower() == name.lower():
            return device
    return None


# sizes from the tables

def table_rules(report, tables):
    nmos = tables["nmos_lvt"]
    inverter, switch = tables["inverter"], tables["switch"]
    headroom_gm_id = 2 / HEADROOM
    report.line("Sizes from the tables (tt, 0.70 V, 25 C, l = 21n)")

    # transconductor
    wanted_gm_id = 15
    current = 10 / wanted_gm_id
    fins = nmos.fins(current, wanted_gm_id)
    one_fin = solve_current_for_gm(nmos, 10.0, 1)
    report.line(f"  gmpump input pair: gm 10 uS at gm/ID {wanted_gm_id} -> ID {current:.2f} uA -> {fins:.2f} fin"
                f" -> 1 fin, which gives 10 uS at {one_fin:.2f} uA (gm/ID {nmos.gm_id(one_fin):.0f})")

    # mirrors with 0.15 V of headroom
    for label, flavour, amps in (("bias consumer diode", "nmos_lvt", 10), ("fllpump sink", "nmos_lvt", 20),
                                 ("fllpump source", "pmos_lvt", 20), ("bias output", "pmos_lvt", 10)):
        device = tables[flavour]
        density = device.density(headroom_gm_id)
        single = math.ceil(amps / density)
        report.line(f"  {label}: {amps} uA, vdsat = 2/(gm/ID) <= {HEADROOM} V -> gm/ID >= {headroom_gm_id:.1f}"
                    f" -> {density:.2f} uA a fin -> {single} fins, {2 * single} fins each as a stack of two")

    # ring stage
    stage_delay = 1e12 / (2 * STAGES * F_TOP)
    fins = ring_stage_fins(inverter, stage_delay)
    report.line(f"  ringstage inverter: stage delay 1/(8 x {F_TOP / 1e9:g} GHz) = {stage_delay:.1f} ps into"
                f" {ring_stage_load(inverter, fins, fins / 4):.1f} fF (fixed 5 fF, the next stage with a cross pair of a"
                f" quarter its size, a 2-fin tap buffer, wire) -> {fins:.1f} fins unstarved")

    # band switch
    budget = 0.1 * 1e12 / (2 * STAGES * F_LOCK_MAX)
    for cap in (1.0, 16.0):
        fins = switch.ron("nmos_lvt", 1, 0.0) * cap / budget
        report.line(f"  ringstage band switch for {cap:g} fF: Ron x C <= {budget:.1f} ps (a tenth of the stage delay at"
                    f" 5 GHz) -> {switch.ron('nmos_lvt', 1, 0.0):.2f} kohm a fin -> {fins:.1f} fins")

    # tap buffer
    slew = TAP_SLOPE / 2
    edge = 0.6 * VDD / slew
    load = TAP_LOAD
    fins = fins_for_edge(inverter, "lvt", load, edge)
    report.line(f"  tapbuf output: {TAP_SLOPE * 1e3:g} mV/ps of hp - hn -> {slew:.3f} V/ps a side -> 20-80 % edge"
                f" {edge:.0f} ps into {load:g} fF (tap net, wire and hold capacitor) -> {fins:.2f} fins")

    # sampler
    period = 1e12 / F_LOCK_MAX
    pair = parallel(switch.ron("nmos_lvt", 1, VDD / 2), switch.ron("pmos_lvt", 1, VDD / 2))
    report.line(f"  sampler switch: Ron x Ch <= Tvco/20 = {period / 20:.0f} ps -> transmission gate at mid-rail"
                f" {pair:.1f} kohm a fin pair -> {pair / (period / 20):.2f} fin pairs for each fF of Ch")

    # output buffer
    edge = 0.1 * period
    fins = fins_for_edge(inverter, "lvt", FABRIC_LOAD_FF, edge)
    report.line(f"  outbuf driver: 20-80 % edge <= {edge:.0f} ps (a tenth of the 5 GHz period) into"
                f" {FABRIC_LOAD_FF:g} fF -> {fins:.0f} fins at tt")

    # loop filter preset
    total = PRESET_TIME_NS / (3.7 * 1e-3 * math.log(VDD / 2 / PRESET_ERROR)) / 1e3
    ron = switch.ron("nmos_lvt", 1, VDD / 2)
    report.line(f"  lpf preset of C1 (3.7 pF) to {PRESET_ERROR * 1e3:g} mV within {PRESET_TIME_NS:g} ns -> switch and vmid"
                f" source together <= {total:.2f} kohm, the switch at vmid {ron:.1f} kohm a fin")
    report.line("")


def solve_current_for_gm(device, gm_us, nfin):
    low, high = 0.01, device.saturation_current(nfin) * 0.9
    for _ in range(60):
        middle = math.sqrt(low * high)
        if device.gm_id(middle / nfin, nfin) * middle < gm_us:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def constant_gm_current(device, small_fins, large_fins, resistance):
    def error(current):
        small = device.vgs_at_density(current / small_fins, small_fins)
        large = device.vgs_at_density(current / large_fins, large_fins)
        return small - large - current * 1e-6 * resistance

    floor, ceiling = device.density_range()
    low, high = floor * large_fins * 1.01, ceiling * small_fins * 0.99
    if error(low) * error(high) > 0:
        raise ValueError(f"no constant-gm operating point between {low:.3g} and {high:.3g} uA")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def scaled(inverter, column, flavour, fins, load):
    """Delay and edge follow load/fins, so a point off the grid is read at the same ratio inside it."""
    grid = inverter.grids[flavour]
    fin_low, fin_high = float(grid["fins"][0]), float(grid["fins"][-1])
    load_low, load_high = float(grid["loads"][0]), float(grid["loads"][-1])
    ratio = load / fins
    fins = min(fins, fin_high)
    load = ratio * fins
    if load > load_high:
        fins, load = load_high / ratio, load_high
    if fins < fin_low:
        return math.inf
    return inverter.value(column, flavour, fins, max(load, load_low))


def fins_for(inverter, column, flavour, load, target):
    low, high = 1.0, 5000.0
    if scaled(inverter, column, flavour, high, load) > target:
        raise ValueError(f"{target:g} ps into {load:g} fF is out of reach")
    if scaled(inverter, column, flavour, low, load) <= target:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if scaled(inverter, column, flavour, middle, load) > target:
            low = middle
        else:
            high = middle
    return high


def fins_for_delay(inverter, flavour, load, delay):
    return fins_for(inverter, "tp_ps", flavour, load, delay)


def fins_for_edge(inverter, flavour, load, edge):
    return fins_for(inverter, "tfall_ps", flavour, load, edge)


def ring_stage_load(inverter, main_fins, cross_fins, fixed_ff=5.0):
    return fixed_ff + scaled_cin(inverter, main_fins) + scaled_cin(inverter, cross_fins) + inverter.cin("lvt", 2) + 0.3


def ring_stage_fins(inverter, delay, cross_ratio=0.25, fixed_ff=5.0):
    """The stage loads its neighbour with its own gates, so the size is found by iteration."""
    fins = 1.0
    for _ in range(20):
        fins = fins_for_delay(inverter, "lvt", ring_stage_load(inverter, fins, fins * cross_ratio, fixed_ff), delay)
    return fins


def scaled_cin(inverter, fins):
    grid = inverter.grids["lvt"]["fins"]
    inside = min(max(fins, float(grid[0])), float(grid[-1]))
    return inverter.cin("lvt", inside) * fins / inside


# sizes as drawn

def drawn_claims(report, tables, devices):
    for device in devices:
        claimed = CLAIMED_FINS.match(device.reason)
        if claimed and int(claimed.group(1)) != device.nfin:
            text = (f"{device.block} {device.name}: reason says {claimed.group(1)} fins, drawn nfin={device.nfin}")
            report.line("  " + text)
            report.disagreements.append(text)

        density = CLAIMED_DENSITY.search(device.reason)
        if density and device.model in tables:
            value = float(density.group(1))
            table = tables[device.model]
            effective = value * device.stack
            gm_id = table.gm_id(effective, device.nfin)
            stacked = f", as {effective:g} uA a fin for a stack of {device.stack}" if device.stack > 1 else ""
            report.line(f"  {device.block} {device.name}: {value:g} uA a fin{stacked} -> gm/ID {gm_id:.1f},"
                        f" |vgs| {table.vgs(gm_id, device.nfin):.3f} V ({device.model})")
            if "weak inversion" in device.reason and gm_id < WEAK_INVERSION_GM_ID:
                text = (f"{device.block} {device.name}: reason says weak inversion, the table gives gm/ID {gm_id:.1f}"
                        f" (moderate inversion, under {WEAK_INVERSION_GM_ID})")
                report.line("  " + text)
                report.disagreements.append(text)

        gate = CLAIMED_GATE.search(device.reason)
        if gate and device.model in tables:
            table = tables[device.model]
            claimed_gate = float(gate.group(1) or gate.group(2))
            mean, on = table.cgg_mean_per_fin() * device.nfin, table.cgg_on_per_fin() * device.nfin

            # a reason that names a state ("while op is high") means the device fully on
            if "while" in device.reason:
                report.compare(f"{device.block} {device.name} gate load", claimed_gate, on, "fF",
                               f"fully on, {mean:.2f} fF as charge over a full swing", kind="in its reason")
            else:
                report.compare(f"{device.block} {device.name} gate load", claimed_gate, mean, "fF",
                               f"charge over a full swing, {on:.2f} fF fully on", kind="in its reason")

        ron = CLAIMED_RON.search(device.reason)
        if ron:
            claimed_ron = float(ron.group(1)) * (1.0 if ron.group(2) else 1e-3)
            level, where = source_level(device)
            if device.polarity == "pmos" and device.source in RAILS:
                level = RAILS[device.source]
            table_ron = tables["switch"].ron(device.model, device.nfin, level) * device.stack
            report.compare(f"{device.block} {device.name} Ron", claimed_ron, table_ron, "kohm",
                           f"{device.model}, {device.nfin} fins, source at {level:.2f} V, {where}", kind="in its reason")


def net_load(tables, devices, passives, net, skip=()):
    """Gate charge over a full swing plus every capacitor on the net, in fF."""
    load = 0.0
    for device in devices:
        if device.gate == net and device.model in tables:
            load += tables[device.model].cgg_mean_per_fin() * device.nfin
    for item in passives:
        if item.name[0].lower() == "c" and net in (item.plus, item.minus) and not item.name.lower().startswith(skip):
            load += item.value * 1e15
    return load


def passive(passives, name):
    for item in passives or []:
        if item.name.lower() == name.lower():
            return item
    return None


class Parts:
    """Named devices and passives of one block, noting every rule that cannot find its parts."""

    def __init__(self, report, blocks, passives, block):
        self.report, self.block = report, block
        self.devices = blocks.get(block)
        self.passives = passives.get(block, [])

    def get(self, rule, *names):
        if self.devices is None:
            self.report.skip(f"{rule}: circuits/{self.block}.sp has no transistors")
            return None
        found = []
        for name in names:
            item = find(self.devices, name) if name.startswith("N") else passive(self.passives, name)
            if item is None:
                self.report.skip(f"{rule}: {name} not found in circuits/{self.block}.sp")
                return None
            found.append(item)
        return found


def drawn_rules(report, tables, blocks, directory=CIRCUITS):
    inverter, switch = tables["inverter"], tables["switch"]
    passives = {block: read_passives(block, directory) for block in blocks}

    def parts(block):
        return Parts(report, blocks, passives, block)

    found = parts("gmpump").get("gmpump Gm", "Npair_p", "Nbias_diode", "Ntail", "Rdegen_p", "Nload_p", "Nsrc_base")
    if found:
        pair, diode, tail, degeneration, reference, base = found
        current = 10.0 * tail.nfin / diode.nfin / 2
        gm_id = tables[pair.model].gm_id(current / pair.nfin, pair.nfin)
        gm_pair = gm_id * current
        half = 1 / (1 / gm_pair + degeneration.value * 1e-6)
        ratio = (base.nfin + 8) / reference.nfin
        effective = ratio * half
        report.line(f"  gmpump pair: {current:g} uA a side on {pair.nfin} fins {pair.model} -> gm/ID {gm_id:.1f},"
                    f" gm {gm_pair:.0f} uS, with {degeneration.value / 1e3:g} kohm a source -> {half:.1f} uS,"
                    f" legs {base.nfin + 8} of {reference.nfin} units -> Gm {effective:.2f} uS at the middle trim code")
        report.compare("gmpump Gm at trim 1000", effective, PUMP_GM, "uS", kind="from the table at the drawn sizes",
                       reference="wanted")

    found = parts("bias").get("bias core current", "Nm1a", "Nm2a", "Rgm")
    if found:
        small, large, resistor = found
        current = constant_gm_current(tables[small.model], small.nfin / small.stack, large.nfin / large.stack,
                                      resistor.value)
        report.line(f"  bias core: vgs({small.nfin} fins) - vgs({large.nfin} fins) = I x Rgm {resistor.value / 1e3:g}"
                    f" kohm, stacks of {small.stack} taken as {small.nfin // small.stack} and"
                    f" {large.nfin // large.stack} fins -> I {current:.1f} uA")
        report.compare("bias core current", current, 10.0, "uA", "the stack is read as a single device of half the fins",
                       kind="from the table at the drawn sizes", reference="wanted")

    found = parts("sampler").get("sampler Ron x Ch", "Nswitch_p_n", "Nswitch_p_p")
    if found:
        nmos, pmos = found
        hold = net_load(tables, [], passives["sampler"], nmos.source)
        ron = parallel(switch.ron(nmos.model, nmos.nfin, VDD / 2), switch.ron(pmos.model, pmos.nfin, VDD / 2))
        product = ron * hold
        report.line(f"  sampler: transmission gate {nmos.nfin}+{pmos.nfin} fins at mid-rail {ron:.2f} kohm,"
                    f" hold {hold:.2f} fF -> Ron x Ch {product:.1f} ps")
        report.compare("sampler Ron x Ch", product, 1e12 / F_LOCK_MAX / 20, "ps", rule="most",
                       kind="from the table at the drawn sizes", reference="allowed")

    found = parts("pulser").get("pulser stage delay", "Nwidth1_n")
    if found:
        driver = found[0]
        load = net_load(tables, blocks["pulser"], passives["pulser"], driver.drain)
        delay = inverter.delay("lvt", driver.nfin, load)
        claimed = re.search(r"about (\d+) ps a stage", " ".join(d.reason for d in blocks["pulser"]))
        report.line(f"  pulser width stage: {driver.nfin} fin into {load:.2f} fF of gates and wire -> {delay:.1f} ps")
        if claimed:
            report.compare("pulser stage delay", float(claimed.group(1)), delay, "ps",
                           "gate charge over a full swing, the load devices have floating drains", kind="in its reason")

    found = parts("ringstage").get("ringstage stage delay", "Npull_down_p", "Npull_up_p")
    tap = parts("tapbuf").get("ringstage stage delay", "Namp_p")
    if found and tap:
        main, main_up = found
        ring = blocks["ringstage"]
        own = net_load(tables, ring, passives["ringstage"], main.drain, skip=("cbank",))
        following = net_load(tables, ring, [], main.gate)
        buffer = sum(tables[d.model].cgg_mean_per_fin() * d.nfin for d in tap)
        load = own + following + buffer + 0.15
        delay = scaled(inverter, "tp_ps", "lvt", main.nfin, load)
        report.line(f"  ringstage: {main.nfin} fins into {load:.1f} fF at band 0 ({own:.1f} fF on its own output,"
                    f" {following:.1f} fF of the next stage, {buffer:.1f} fF of tap buffer, ring wire)"
                    f" -> {delay:.1f} ps a stage unstarved, a top of {1e3 / (2 * STAGES * delay):.1f} GHz")
        wanted = fins_for_delay(inverter, "lvt", load, 1e12 / (2 * STAGES * F_TOP))
        report.compare("ringstage main inverter", main.nfin, wanted, "fins",
                       "for 7.5 GHz into the same load, the table inverter is unstarved and has no cross-coupled pair,"
                       " both of which slow the stage")

    budget = 0.1 * 1e12 / (2 * STAGES * F_LOCK_MAX)
    for index in range(5):
        found = parts("ringstage").get(f"ringstage band switch {index}", f"Nswitch_p{index}", f"Cbank_p{index}")
        if found:
            device, bank = found
            cap = bank.value * 1e15
            wanted = switch.ron(device.model, 1, 0.0) * cap / budget
            report.compare(f"ringstage band switch {index} ({cap:g} fF)", device.nfin, wanted, "fins")

    found = parts("outbuf").get("outbuf driver", "Ndrive_down")
    if found:
        wanted = fins_for_edge(inverter, "lvt", FABRIC_LOAD_FF, 0.1e12 / F_LOCK_MAX)
        report.compare("outbuf driver", found[0].nfin, wanted, "fins",
                       "a 20-80 % edge of 20 ps at tt, the circuit sizes for full swing at ss_hot")

    for block, name, amps in (("fllpump", "Nk1a", 10), ("fllpump", "Nda", 10), ("outbuf", "Nbias_diode", 10),
                              ("bias", "Nm1a", 10)):
        found = parts(block).get(f"{block} headroom", name)
        if found:
            device = found[0]
            wanted = device.stack * amps / tables[device.model].density(2 / HEADROOM)
            report.compare(f"{block} {name} at {amps} uA (stack of {device.stack})", device.nfin, wanted, "fins",
                           f"fewest fins for vdsat <= {HEADROOM} V", rule="least")

    found = parts("lpf").get("lpf preset", "Npzero", "C1")
    if found:
        device, capacitor = found
        ron = switch.ron(device.model, device.nfin, VDD / 2)

        # vpre comes from the bias divider, whose own output resistance is in series with the switch
        source = 0.0
        found = parts("bias").get("lpf preset source", "Rtop", "Rbot", "Nptop", "Nbot")
        if found:
            top, bottom, top_switch, bottom_switch = found
            source = parallel(top.value / 1e3 + switch.ron(top_switch.model, top_switch.nfin, VDD),
                              bottom.value / 1e3 + switch.ron(bottom_switch.model, bottom_switch.nfin, 0.0))
        tau = (ron + source) * 1e3 * capacitor.value * 1e9
        settle = tau * math.log(VDD / 2 / PRESET_ERROR)
        report.line(f"  lpf: {device.nfin} fins at vmid {ron:.2f} kohm plus {source:.2f} kohm of vmid source with C1"
                    f" {capacitor.value * 1e12:g} pF -> tau {tau:.1f} ns -> {settle:.0f} ns from a rail-to-mid step"
                    f" to within 5 mV")
        report.compare("lpf preset time", settle, PRESET_TIME_NS, "ns", rule="most",
                       kind="from the table at the drawn sizes", reference="allowed")
        claimed = re.search(r"in about (\d+(?:\.\d+)?) ns", device.reason)
        if claimed:
            report.compare("lpf preset time", float(claimed.group(1)), settle, "ns", kind="in its reason")


def device_line(tables, device):
    table = tables.get(device.model)
    if table is None:
        return f"    {device.name} {device.model} {device.nfin} fins: no table for this flavour"
    drive = table.saturation_current(device.nfin) / device.stack
    gate = table.cgg_mean_per_fin() * device.nfin
    stack = f" in a stack of {device.stack}" if device.stack > 1 else ""
    return (f"    {device.name} {device.model} {device.nfin} fins{stack}: drive {drive:.0f} uA, gate {gate:.2f} fF"
            f" | {device.reason}")


def main():
    tables = {flavour: Device(flavour) for flavour in ("nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt",
                                                       "nmos_rvt", "pmos_rvt")}
    tables["inverter"] = Inverter()
    tables["switch"] = Switch()
    report = Report()
    table_rules(report, tables)

    report.line("Sizes as drawn in circuits/ (drive is ID at full gate drive and vds = vdd/2,"
                " gate is the gate charge over a full swing divided by vdd)")
    blocks = {}
    parents = []
    for path in sorted(CIRCUITS.glob("*.sp")):
        devices = read_block(path.stem)
        if not devices:
            parents.append(path.stem)
            continue
        blocks[path.stem] = devices
        report.line(f" {path.stem}: {len(devices)} transistors")
        for device in devices:
            report.line(device_line(tables, device))
        drawn_claims(report, tables, devices)
    if parents:
        report.line(f" no transistors of their own: {', '.join(parents)}")
    report.line("")

    report.line("Table rules against the drawn circuits")
    drawn_rules(report, tables, blocks)
    report.line("")

    report.line(f"Disagreements with the tables: {len(report.disagreements)}")
    for text in report.disagreements:
        report.line(f"  {text}")
    report.line(f"Rules that could not be applied: {len(report.skipped)}")
    for text in report.skipped:
        report.line(f"  {text}")


if __name__ == "__main__":
    main()
