import os
import re
import shutil
import subprocess
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "tests", "routed")
SITE_WIDTH = 460            # dbu, the unithd site
OFFSETS = 17                # sites of 0.46 um against met1's 0.34 um track pitch
ORIENTS = ("R0", "MY", "MX", "R180")
ACCESS_SPREAD = 0.46        # um in x between two access points of a pin, the Furl architecture's figure
ACCESS_COUNT = 2
TIMEOUT = 900               # s, a hang guard only

# the platform's settings that the runs take, as its config.mk gives them
PLATFORM_SETTINGS = ("PLACE_SITE", "PLACE_DENSITY", "TAP_CELL_NAME", "TAPCELL_TCL", "PDN_TCL", "IO_PLACER_H",
                     "IO_PLACER_V", "MIN_ROUTING_LAYER", "MIN_CLK_ROUTING_LAYER", "MAX_ROUTING_LAYER",
                     "DONT_USE_CELLS", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT")


class RoutedError(Exception):
    pass


def platform_settings(flow_home=None):
    """PLATFORM_SETTINGS from the sky130hd platform's config.mk, with $(PLATFORM_DIR) resolved."""
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RoutedError("FLOW_HOME is not set")
    platform = os.path.join(flow_home, "platforms", "sky130hd")
    path = os.path.join(platform, "config.mk")
    if not os.path.isfile(path):
        raise RoutedError(f"no platform config {path}")
    with open(path) as f:
        text = re.sub(r"\\\n", " ", f.read())
    values = {}
    for name, operator, value in re.findall(r"^export[ \t]+(\w+)[ \t]*(\?=|\+=|=)(.*)$", text, re.M):
        if name not in PLATFORM_SETTINGS:
            continue
        value = " ".join(value.replace("$(PLATFORM_DIR)", platform).split())
        if operator == "+=":
            values[name] = f"{values.get(name, '')} {value}".strip()
        elif name in values:
            raise RoutedError(f"config.mk sets {name} twice")
        else:
            values[name] = value
    missing = [name for name in PLATFORM_SETTINGS if not values.get(name)]
    if missing:
        raise RoutedError(f"config.mk sets no {', '.join(missing)}")
    if "$(" in " ".join(values.values()):
        raise RoutedError("config.mk holds a make variable that is not resolved here")
    values["KIT_LIB"] = os.path.join(platform, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    return values


def run_tool(command, folder, env, timeout=TIMEOUT):
    """COMMAND run in FOLDER with ENV added; its log is kept there. A missing tool, an exit other than 0 or a
    time-out raises RoutedError."""
    os.makedirs(folder, exist_ok=True)
    if shutil.which(command[0]) is None:
        raise RoutedError(f"no {command[0]} to run")
    try:
        run = subprocess.run(command, cwd=folder, env=dict(os.environ, **env), capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RoutedError(f"{os.path.basename(command[0])} did not finish in {timeout} s")
    with open(os.path.join(folder, f"{os.path.basename(command[0])}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RoutedError(f"{os.path.basename(command[0])} exited with {run.returncode}: "
                          f"{(run.stdout + run.stderr)[-600:]}")


def parse_report(text, name, patterns):
    """{kind: [groups, ...]} of report NAME, whose every line matches one of PATTERNS and which ends in 'end'."""
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise RoutedError(f"{name} does not end with its end line")
    found = defaultdict(list)
    for n, line in enumerate(lines[:-1], 1):
        kind = line.split(" ", 1)[0]
        match = re.fullmatch(patterns[kind], line) if kind in patterns else None
        if not match:
            raise RoutedError(f"{name} line {n} not understood: {line!r}")
        found[kind].append(match.groups())
    return found


def read_report(path, patterns, once=()):
    """parse_report of the file at PATH, with exactly one line of each kind in ONCE."""
    if not os.path.isfile(path):
        raise RoutedError(f"no report {os.path.basename(path)}")
    with open(path) as f:
        found = parse_report(f.read(), os.path.basename(path), patterns)
    for kind in once:
        if len(found[kind]) != 1:
            raise RoutedError(f"{os.path.basename(path)} has {len(found[kind])} {kind} lines")
    return found


# the lines that both kinds of report hold
COMMON_LINES = {
    "dbu": r"dbu (\d+)",
    "stopped": r"stopped (\S+) (\S+) (\S+) (DRT-\d+)",
}


# ROUTING

ROUTE_LINES = {
    **COMMON_LINES,
    "cell": r"cell (\S+) (\S+) (R0|MY|MX|R180) (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
    "strap": r"strap (\S+) (over|beside)",
    "clock": r"clock (\S+)((?: (?:li1|met[1-5]))*)",
    "detailed_route": r"detailed_route (pass \d+|fail .*)",
}
VIOLATION = re.compile(r"violation type: (.+)\n\s*srcs:(.*)\n\s*bbox = \( (-?[\d.]+), (-?[\d.]+) \) - "
                       r"\( (-?[\d.]+), (-?[\d.]+) \) on Layer (\S+)\n")


def read_violations(path, dbu):
    """[(type, layer, (x0, y0, x1, y1) in DBU), ...] of detailed_route's -output_drc file."""
    if not os.path.isfile(path):
        raise RoutedError(f"no violation report {os.path.basename(path)}")
    with open(path) as f:
        text = f.read()
    violations = []
    end = 0
    for match in VIOLATION.finditer(text):
        if text[end:match.start()].strip():
            raise RoutedError(f"{os.path.basename(path)} not understood near {text[end:match.start()][:80]!r}")
        box = tuple(round(float(v) * dbu) for v in match.group(3, 4, 5, 6))
        violations.append((match.group(1), match.group(7), box))
        end = match.end()
    if text[end:].strip():
        raise RoutedError(f"{os.path.basename(path)} not understood near {text[end:][:80]!r}")
    return violations


class Routed:
    """One routed run as its report and violation file read."""

    def __init__(self, folder):
        found = read_report(os.path.join(folder, "routed.rpt"), ROUTE_LINES, once=("dbu", "detailed_route"))
        self.dbu = int(found["dbu"][0][0])
        outcome = found["detailed_route"][0][0]
        self.finished = outcome.startswith("pass")
        self.outcome = outcome
        self.instances = [(master, name, orient, tuple(map(int, box)))
                          for master, name, orient, *box in found["cell"]]
        self.stopped = list(found["stopped"])
        judged = {master for master, *_ in self.instances}
        for master, inst, pin, _ in self.stopped:
            if master not in judged:
                raise RoutedError(f"pin access stopped on {inst}/{pin} of {master}, a cell the run does not judge")
        self.straps = dict(found["strap"])
        self.clocks = {net: layers.split() for net, layers in found["clock"]}
        self.violations = read_violations(os.path.join(folder, "drc.rpt"), self.dbu) if self.finished else []
        if self.finished and int(outcome.split()[1]) != len(self.violations):
            raise RoutedError(f"detailed_route counts {outcome.split()[1]} violations and its file "
                              f"{len(self.violations)}")

    def violations_on(self, boxes):
        """The violations that meet any of BOXES, each as a line of text."""
        return [f"{kind} on {layer} at ({x0 / self.dbu:.3f}, {y0 / self.dbu:.3f}) um"
                for kind, layer, (x0, y0, x1, y1) in self.violations
                if any(x0 <= bx1 and bx0 <= x1 and y0 <= by1 and by0 <= y1 for bx0, by0, bx1, by1 in boxes)]

    def faults(self, cell):
        """What stops CELL in this run, [] when it routes clean; a run without CELL cannot judge it."""
        boxes = [box for master, _, _, box in self.instances if master == cell]
        if not boxes:
            raise RoutedError(f"the run holds no {cell}")
        faults = [f"{code} no access point for {pin} ({inst})"
                  for master, inst, pin, code in self.stopped if master == cell]
        if not self.finished:
            faults.append(f"detailed_route {self.outcome}")
        return faults + self.violations_on(boxes)

    def elsewhere(self):
        """The violations that meet no cell the run judges."""
        judged = self.violations_on([box for *_, box in self.instances])
        everywhere = self.violations_on([(-2**62, -2**62, 2**62, 2**62)])
        return [line for line in everywhere if line not in judged]


# ACCESS POINTS

ACCESS_LINES = {
    **COMMON_LINES,
    "pin": r"pin (\S+) (\S+)",
    "access": r"access (\S+) (\S+) (-?\d+) (-?\d+) (li1|met[1-5])",
}


class Access:
    """The access points of one pin-access run: one instance of each cell in one orientation and offset."""

    def __init__(self, folder):
        found = read_report(os.path.join(folder, "access.rpt"), ACCESS_LINES, once=("dbu",))
        if not found["pin"]:
            raise RoutedError("the access report lists no pin")
        self.dbu = int(found["dbu"][0][0])
        self.points = {tuple(pin): [] for pin in found["pin"]}
        for master, pin, x, y, _ in found["access"]:
            if (master, pin) not in self.points:
                raise RoutedError(f"an access point on {master}/{pin}, a pin the report does not list")
            self.points[master, pin].append((int(x), int(y)))
        self.stopped = {(master, pin) for master, _, pin, _ in found["stopped"]}
        for key in self.stopped:
            if self.points.get(key, [None]):
                raise RoutedError(f"{key[0]}/{key[1]} stopped pin access and still has access points")

    def pins(self, cell):
        """{pin: (count, spread in x in um)} of CELL's signal pins."""
        pins = {pin: points for (master, pin), points in self.points.items() if master == cell}
        if not pins:
            raise RoutedError(f"the run holds no {cell}")
        return {pin: (len(points), round((max(x for x, _ in points) - min(x for x, _ in points)) / self.dbu, 3)
                      if points else 0.0)
                for pin, points in pins.items()}


def access_table(runs, cell):
    """{orient: {pin: (least count, least spread)}} over the offsets of RUNS, {(orient, offset): Access}."""
    table = {}
    for (orient, _), run in sorted(runs.items()):
        for pin, (count, spread) in run.pins(cell).items():
            least = table.setdefault(orient, {}).get(pin, (count, spread))
            table[orient][pin] = (min(least[0], count), min(least[1], spread))
    return table


def offset_variants(runs, cell):
    """{orient: number of distinct sets of CELL's access points} over the offsets of RUNS."""
    variants = {}
    for (orient, _), run in runs.items():
        points = tuple(sorted((pin, tuple(sorted(p))) for (master, pin), p in run.points.items() if master == cell))
        variants.setdefault(orient, set()).add(points)
    return {orient: len(sets) for orient, sets in variants.items()}


def access_faults(table):
    """The pins of an access table with fewer than two access points, or two closer than 0.46 um in x."""
    return [f"{pin} {orient}: {count} points, {spread:.3f} um apart"
            for orient, pins in table.items() for pin, (count, spread) in sorted(pins.items())
            if count < ACCESS_COUNT or spread < ACCESS_SPREAD]


# RUNS

def openroad(script, folder, env, threads=1, timeout=TIMEOUT, binary="openroad"):
    run_tool([binary, "-exit", "-no_init", "-threads", str(threads), script], folder, env, timeout)


def common_env(lefs, settings):
    return dict({name: settings[name] for name in PLATFORM_SETTINGS}, KIT_LIB=settings["KIT_LIB"],
                FURL_LEF=" ".join(os.path.abspath(lef) for lef in lefs))


def route_block(folder, rtl, top, sdc, lefs, models, cells, settings, threads=2, timeout=TIMEOUT):
    """The block of RTL synthesised by Yosys onto the kit's tt Liberty, then placed and routed by OpenROAD."""
    # Yosys's abc hangs under a long TMPDIR, so it gets a short one.
    env = dict(common_env(lefs, settings), BLOCK_RTL=os.path.abspath(rtl), BLOCK_TOP=top,
               BLOCK_SDC=os.path.abspath(sdc), BLOCK_NETLIST="block.v", FURL_CELLS=" ".join(cells),
               FURL_VERILOG=" ".join(os.path.abspath(model) for model in models), TMPDIR="/tmp")
    run_tool(["yosys", "-q", "-l", "yosys.log", "-c", os.path.join(SCRIPTS, "synth.tcl")], folder, env, timeout)
    openroad(os.path.join(SCRIPTS, "block.tcl"), folder, env, threads, timeout)
    return Routed(folder)


def route_fixed(folder, cell, lefs, settings, threads=2, timeout=TIMEOUT):
    """CELL in four orientations at 17 offsets among kit cells, and under a met4 strap at each pin, routed."""
    env = dict(common_env(lefs, settings), FURL_CELL=cell)
    openroad(os.path.join(SCRIPTS, "fixed.tcl"), folder, env, threads, timeout)
    return Routed(folder)


def find_access(folder, cells, lefs, settings, orient, offset, timeout=TIMEOUT):
    """OpenROAD's access points for one instance of each of CELLS in ORIENT at OFFSET sites."""
    env = dict(common_env(lefs, settings), ACCESS_CELLS=" ".join(cells), ACCESS_ORIENT=orient,
               ACCESS_OFFSET=str(offset))
    openroad(os.path.join(SCRIPTS, "access.tcl"), folder, env, 1, timeout)
    return Access(folder)
