"""Routed conversion logic: the stock OpenROAD flow, timing at the slow and fast libraries and the typical power pass.

Run from the project root: python3 -m tsense.flow_report
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BENCH = ROOT / "benches" / "rtl" / "tsense_ctrl_check.sv"
RESULTS = Path("results") / "ihp-sg13g2" / "tsense_ctrl" / "base"
REPORTS = Path("reports") / "ihp-sg13g2" / "tsense_ctrl" / "base"

TIMING_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Typical ring rates at 25 C, from the conversion bench of a whole-circuit transistor run
RING_MHZ = {"clk_ptat": 53.4, "clk_flat": 51.9}
CLK_MHZ = 10.0
RING_SOURCE = "conversion bench of make reading (signoff sim signoff/tsense.toml conversion), whole circuit on transistors with every leaf extracted, typical corner, 25 C"
WINDOW = 12500
PARASITICS = "parasitics 6_final.spef, OpenRCX with the platform's one nominal rule set"

TOOLS = ("make", "openroad", "sta", "yosys", "klayout", "iverilog", "vvp")

DOMAINS = ("clk", "ptat", "flat")
RING_PORTS = {"clk_ptat": "ptat_gate", "clk_flat": "flat_gate"}

# Power groups and their labels, in the order that the power pass prints them. The pass assigns the
# cells with OpenSTA's queries (flow/typical_power.tcl).
POWER_GROUPS = (
    ("ptat", "PTAT ring rate, ptat_gate and ptat_counter stage 0"),
    ("flat", "flat ring rate, flat_gate, window_counter stage 0 and request"),
    ("ripple", "later ripple stages, 1 to 16 of window_counter, ptat_counter and timer_counter"),
    ("ring_slow", "ring domains off the ring rate, rolled, high_reached, flat_mark, ptat_mark and finished"),
    ("clk", "clk domain, with the window and hold registers"),
    ("ports", "port buffers"),
    ("other", "other, clock tree buffers, tie cells and logic shared by groups"),
)
POWER_SUM_TOLERANCE = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
END_ROW = re.compile(rf"^(\S+) \(\S+\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
CROSSING = re.compile(r"^crossing (\S+) (\S+) (\S+)$")
PERIOD = re.compile(r"^period (\S+) (\S+)$")
GROUP_HEADER = re.compile(r"^power (group|instances) (\S+) (\S+) cells$")
RING_LOAD = re.compile(r"^ring port (\S+) load (\S+) (\S+)$")
BOX = re.compile(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")


class FlowError(RuntimeError):
    """A flow step, a tool or a report that cannot give the figures."""


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def route_violations(text):
    """Markers in a detailed-route DRC report: a 'violation type' line, its sources and its box."""
    markers = 0
    state = "marker"
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"route report line {line_number}"
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:") and state == "marker":
            markers += 1
            state = "sources"
        elif stripped.startswith("srcs:") and state == "sources":
            state = "box"
        elif stripped.startswith("bbox =") and state in ("sources", "box"):
            if not BOX.fullmatch(stripped):
                raise FlowError(f"{where}: unparsed box {stripped!r}")
            state = "marker"
        else:
            raise FlowError(f"{where}: unexpected line {stripped!r}")
    if state != "marker":
        raise FlowError("route report ends inside a marker")
    return markers


def worst_slacks(text):
    """Worst setup and hold slack in ns over all path groups of a report_checks -format end report.

    The report's own 'worst slack' lines must agree with the worst of the groups.
    """
    groups = {"max_delay/setup": {}, "min_delay/hold": {}}
    worst_lines = {}
    current = None
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"timing report line {line_number}"
        stripped = line.strip()
        header = GROUP.match(stripped)
        if header:
            check, group = header.groups()
            if group in groups[check]:
                raise FlowError(f"{where}: group {group} appears twice")
            current = groups[check].setdefault(group, [])
            continue
        worst = WORST.match(stripped)
        if worst:
            kind, value = worst.groups()
            worst_lines[kind] = number(value, where)
            current = None
            continue
        if current is None:
            continue
        if not stripped:
            if current:
                current = None
            continue
        if stripped.startswith(("Required", "Endpoint", "---")):
            continue
        row = END_ROW.match(stripped)
        if not row:
            raise FlowError(f"{where}: unparsed path end {stripped!r}")
        endpoint, required, actual, slack, verdict = row.groups()
        slack = number(slack, where)
        number(required, where)
        number(actual, where)
        if (verdict == "MET") != (slack >= 0):
            raise FlowError(f"{where}: slack {slack} marked {verdict}")
        current.append(slack)

    result = {}
    for check, kind, name in (("max_delay/setup", "max", "setup"), ("min_delay/hold", "min", "hold")):
        if not groups[check]:
            raise FlowError(f"timing report has no {check} section")
        empty = [group for group, slacks in groups[check].items() if not slacks]
        if empty:
            raise FlowError(f"timing report: {check} group {empty[0]} has no path end")
        if kind not in worst_lines:
            raise FlowError(f"timing report has no 'worst slack {kind}' line")
        worst = min(min(slacks) for slacks in groups[check].values())
        if abs(worst - worst_lines[kind]) > 0.0015:
            raise FlowError(f"timing report: worst {name} slack {worst} over the groups, {worst_lines[kind]} in its worst slack line")
        result[name] = worst
    return result


def timed_crossings(text):
    """Timed path ends between each ordered pair of domains, from the 'crossing FROM TO N' lines."""
    counts = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = CROSSING.match(line.strip())
        if not match:
            continue
        source, target, value = match.groups()
        if source not in DOMAINS or target not in DOMAINS or source == target:
            raise FlowError(f"timing report line {line_number}: unknown crossing {source} -> {target}")
        if not value.isdigit():
            raise FlowError(f"timing report line {line_number}: {value!r} is not a count")
        if (source, target) in counts:
            raise FlowError(f"timing report line {line_number}: crossing {source} -> {target} appears twice")
        counts[source, target] = int(value)
    missing = [f"{source} -> {target}" for source in DOMAINS for target in DOMAINS
               if source != target and (source, target) not in counts]
    if missing:
        raise FlowError(f"timing report has no count for crossing {', '.join(missing)}")
    return counts


def require_no_crossings(text, where):
    timed = [f"{source} -> {target} ({count})" for (source, target), count in timed_crossings(text).items() if count]
    if timed:
        raise FlowError(f"{where}: undeclared paths between domains: {', '.join(timed)}")


def parasitic_coverage(text):
    """Drivers left without SPEF parasitics, whole and partial, from report_parasitic_annotation."""
    counts = {}
    for line in text.splitlines():
        match = re.match(r"^Found (\S+) (unannotated|partially unannotated) drivers\.$", line.strip())
        if match:
            value, kind = match.groups()
            if not value.isdigit():
                raise FlowError(f"parasitic annotation: {value!r} is not a count")
            counts[kind] = int(value)
    if len(counts) != 2:
        raise FlowError("report has no parasitic annotation")
    return counts["unannotated"], counts["partially unannotated"]


def require_parasitics(text, where):
    unannotated, partial = parasitic_coverage(text)
    if unannotated or partial:
        raise FlowError(f"{where}: {unannotated} drivers without parasitics and {partial} partly without")


def clock_periods(text):
    """The 'period NAME NS' lines that the timing and power scripts print."""
    periods = {}
    for line in text.splitlines():
        match = PERIOD.match(line.strip())
        if match:
            name, value = match.groups()
            periods[name] = number(value, f"period of {name}")
    for name in ("clk_ptat", "clk_flat", "clk"):
        if name not in periods:
            raise FlowError(f"report gives no period for {name}")
    return periods


def activity_annotation(text):
    """Pins annotated from the VCD and pins left without activity, from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        match = re.match(r"^(vcd|saif|input|unannotated)\s+(\S+)$", line.strip())
        if match:
            kind, value = match.groups()
            if not value.isdigit():
                raise FlowError(f"annotation report: {value!r} is not a count")
            counts[kind] = int(value)
    if "unannotated" not in counts:
        raise FlowError("power report has no activity annotation")
    if not counts.get("vcd"):
        raise FlowError("no pin took its activity from the VCD")
    return counts["vcd"], counts["unannotated"]


def total_power_uw(text):
    """Total power in uW from the 'Total' row of report_power."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]:
            break
    else:
        raise FlowError("power report has no power table")
    for line in lines[index + 1:]:
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise FlowError(f"power report: short Total row {line.strip()!r}")
            watts = number(fields[4], "power report Total")
            if watts <= 0:
                raise FlowError(f"power report: total power {watts} W")
            return watts * 1e6
    raise FlowError("power report has no Total row")


def instance_power(text):
    """Total power in W of every instance, from the table of report_power -instances."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split() == ["Internal", "Switching", "Leakage", "Total"]:
            break
    else:
        raise FlowError("power report has no instance table")
    if lines[index + 1:index + 2] == [] or lines[index + 1].split()[:4] != ["Power"] * 4:
        raise FlowError("power report: instance table without its unit line")
    powers = {}
    for line_number, line in enumerate(lines[index + 2:], start=index + 3):
        stripped = line.strip()
        if not stripped:
            break
        if set(stripped) == {"-"}:
            continue
        fields = stripped.split()
        where = f"power report line {line_number}"
        if len(fields) != 5:
            raise FlowError(f"{where}: unparsed instance row {stripped!r}")
        for field in fields[:4]:
            number(field, where)
        name = re.sub(r"\\(.)", r"\1", fields[4])
        if name in powers:
            raise FlowError(f"{where}: instance {name} appears twice")
        powers[name] = number(fields[3], where)
    if not powers:
        raise FlowError("power report: instance table has no row")
    return powers


def power_sections(text):
    """The instance tables that the power pass prints after its 'power group KEY N cells' lines and
    after 'power instances all N cells', as (kind, key, cell count, text) in their order."""
    sections = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = GROUP_HEADER.match(line.strip())
        if not match:
            continue
        kind, key, count = match.groups()
        if not count.isdigit():
            raise FlowError(f"power report line {index + 1}: {count!r} is not a cell count")
        sections.append([kind, key, int(count), index])
    result = []
    for position, (kind, key, count, index) in enumerate(sections):
        end = sections[position + 1][3] if position + 1 < len(sections) else len(lines)
        result.append((kind, key, count, "\n".join(lines[index + 1:end])))
    return result


def group_power_uw(text):
    """Power in uW and cell count of each power group, from the power pass's group tables.

    Every group of POWER_GROUPS must be printed once, in that order, with as many rows as it says it
    has cells. The groups must cover every instance of the whole-design table once and add up to the
    report's total.
    """
    total_uw = total_power_uw(text)
    sections = power_sections(text)
    groups = [(key, count, body) for kind, key, count, body in sections if kind == "group"]
    whole = [(key, count, body) for kind, key, count, body in sections if kind == "instances"]
    keys = [key for key, label in POWER_GROUPS]
    if [key for key, count, body in groups] != keys:
        raise FlowError(f"power report gives the groups {[key for key, count, body in groups]}, not {keys}")
    if len(whole) != 1 or whole[0][0] != "all":
        raise FlowError("power report has no single table of all instances")
    every = instance_power(whole[0][2])
    if len(every) != whole[0][1]:
        raise FlowError(f"power report: the table of all instances has {len(every)} rows for {whole[0][1]} cells")
    owner, sums, cells = {}, {}, {}
    for key, count, body in groups:
        powers = instance_power(body) if count else {}
        if len(powers) != count:
            raise FlowError(f"power group {key}: {len(powers)} rows for {count} cells")
        for name, watts in powers.items():
            if name in owner:
                raise FlowError(f"instance {name} is in power groups {owner[name]} and {key}")
            if name not in every:
                raise FlowError(f"power group {key} has {name}, which is not in the table of all instances")
            owner[name] = key
        sums[key] = sum(powers.values()) * 1e6
        cells[key] = count
    left = sorted(set(every) - set(owner))
    if left:
        raise FlowError(f"no power group has {', '.join(left[:5])}")
    grouped = sum(sums.values())
    if abs(grouped - total_uw) > POWER_SUM_TOLERANCE * total_uw:
        raise FlowError(f"power groups add up to {grouped:.4f} uW, the report's total is {total_uw:.4f} uW")
    return sums, cells


def ring_port_loads(text):
    """The pins that each ring clock port drives, from the power pass's 'ring port' lines. Each port
    must drive just the clock pin of its gate's cell."""
    loads = {}
    for line in text.splitlines():
        match = RING_LOAD.match(line.strip())
        if match:
            port, pin, cell = match.groups()
            if port not in RING_PORTS:
                raise FlowError(f"power report: load line of unknown port {port}")
            loads.setdefault(port, []).append((pin, cell))
    result = {}
    for port, gate in RING_PORTS.items():
        found = loads.get(port, [])
        if len(found) != 1 or not found[0][0].startswith(f"{gate}.") or not found[0][0].endswith("/CLK") \
                or not found[0][1].startswith("sg13g2_lgcp"):
            pins = ", ".join(f"{pin} ({cell})" for pin, cell in found) or "nothing"
            raise FlowError(f"{port} drives {pins}, not just the clock pin of {gate}'s gate cell")
        result[port] = found[0][0]
    return result


def net_capacitance_pf(text, net):
    """Wire and total capacitance in pF of a net, the larger figure of each, from report_net."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        start = lines.index(f"Net {net}")
    except ValueError:
        raise FlowError(f"power report has no report_net of {net}") from None
    figures = {}
    for line in lines[start + 1:]:
        if line.startswith("Net "):
            break
        match = re.match(r"^(Wire|Total) capacitance: (\S+)$", line)
        if match:
            kind, value = match.groups()
            figures[kind.lower()] = max(number(part, f"capacitance of {net}") for part in value.split("-"))
    for kind in ("wire", "total"):
        if kind not in figures:
            raise FlowError(f"report_net of {net} gives no {kind} capacitance")
    return figures


def vcd_scope(text):
    """Scope of the instance dut in a VCD header, as OpenSTA's read_vcd -scope takes it."""
    stack = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["$scope"]:
            if len(fields) < 3:
                raise FlowError(f"VCD: unparsed scope line {line.strip()!r}")
            stack.append(fields[2])
            if fields[2] == "dut":
                return "/".join(stack)
        elif fields[:1] == ["$upscope"]:
            if not stack:
                raise FlowError("VCD: $upscope outside any scope")
            stack.pop()
        elif fields[:1] == ["$enddefinitions"]:
            break
    raise FlowError("VCD has no scope named dut")


def vcd_header(path):
    lines = []
    try:
        with open(path) as handle:
            for line in handle:
                lines.append(line)
                if line.startswith("$enddefinitions"):
                    return "".join(lines)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    raise FlowError(f"{path} has no complete header")


def run(name, command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_report(log).splitlines()[-15:]
        raise FlowError(f"{name} failed with exit {result.returncode}, log {log}:\n" + "\n".join(tail))
    return read_report(log)


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    needed = [kit / "lib" / name for name in (*TIMING_LIBRARIES.values(), POWER_LIBRARY)]
    needed += [kit / "verilog" / "sg13g2_stdcell.v", kit / "verilog" / "sg13g2_udp.v", BENCH]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        raise FlowError(f"missing: {', '.join(absent)}")
    return kit


def sta_env(kit, library, results, **extra):
    env = dict(os.environ)
    env.update(
        TSENSE_LIB=str(kit / "lib" / library),
        TSENSE_ODB=str(results / "6_final.odb"),
        TSENSE_SPEF=str(results / "6_final.spef"),
        TSENSE_SDC=str(FLOW / "constraint.sdc"),
        **extra,
    )
    return env


def report():
    kit = check_setup()
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)

    run("the ORFS flow", [str(FLOW / "run.sh"), str(work)], work / "flow.log")
    results = work / RESULTS
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    violations = route_violations(read_report(work / REPORTS / "5_route_drc.rpt"))

    figures = {"violations": violations}
    comments = []
    for corner, library in TIMING_LIBRARIES.items():
        text = run(
            f"timing at {library}",
            ["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "corner_timing.tcl")],
            work / f"timing_{corner}.rpt",
            sta_env(kit, library, results),
        )
        require_parasitics(text, f"timing at {library}")
        require_no_crossings(text, f"timing at {library}")
        slacks = worst_slacks(text)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
        periods = clock_periods(text)
        comments.append(f"timing {corner}: {kit / 'lib' / library}, 5% derate, {PARASITICS}")
        comments.append(f"timing {corner} periods: " + ", ".join(f"{name} {periods[name]:g} ns" for name in ("clk_ptat", "clk_flat", "clk")))
        comments.append(f"timing {corner} crossings: every path between the clk, PTAT and flat domains is a declared crossing, none is timed")

    # Switching activity: the RTL testbench against the routed netlist
    simulation = work / "activity"
    simulation.mkdir(exist_ok=True)
    verilog = kit / "verilog"
    run(
        "Icarus compile of the testbench with the routed netlist",
        ["iverilog", "-g2012", "-s", "tsense_ctrl_check", "-o", str(simulation / "check.vvp"),
         str(BENCH), str(results / "6_final.v"), str(verilog / "sg13g2_stdcell.v"), str(verilog / "sg13g2_udp.v")],
        simulation / "compile.log",
    )
    vcd = simulation / "activity.vcd"
    vcd.unlink(missing_ok=True)
    run(
        "activity run of the testbench",
        ["vvp", "-n", str(simulation / "check.vvp"), "+activity", f"+vcd={vcd}",
         f"+ptat_mhz={RING_MHZ['clk_ptat']}", f"+flat_mhz={RING_MHZ['clk_flat']}", f"+window={WINDOW}"],
        simulation / "run.log",
    )
    scope = vcd_scope(vcd_header(vcd))

    text = run(
        f"power at {POWER_LIBRARY}",
        ["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "typical_power.tcl")],
        work / "power_typical.rpt",
        sta_env(kit, POWER_LIBRARY, results,
                TSENSE_VCD=str(vcd), TSENSE_SCOPE=scope,
                TSENSE_PTAT_MHZ=str(RING_MHZ["clk_ptat"]), TSENSE_FLAT_MHZ=str(RING_MHZ["clk_flat"]),
                TSENSE_CLK_MHZ=str(CLK_MHZ)),
    )
    require_parasitics(text, f"power at {POWER_LIBRARY}")
    periods = clock_periods(text)
    annotated, unannotated = activity_annotation(text)
    figures["power_uw"] = total_power_uw(text)
    group_uw, group_cells = group_power_uw(text)
    for port, pin in ring_port_loads(text).items():
        capacitance = net_capacitance_pf(text, port)
        comments.append(f"ring port {port} drives {pin} alone, without a buffer; net {capacitance['wire'] * 1000:.1f} fF "
                        f"of wire and {capacitance['total'] * 1000:.1f} fF in all, from the parasitics")

    comments.append(f"power: {kit / 'lib' / POWER_LIBRARY}, {PARASITICS}")
    comments.append("power clocks: " + ", ".join(f"{name} {1000.0 / periods[name]:.1f} MHz" for name in ("clk_ptat", "clk_flat", "clk")))
    comments.append(f"power ring rates from the {RING_SOURCE}")
    comments.append(f"power activity: {BENCH.relative_to(ROOT)} +activity, window {WINDOW}, on 6_final.v, VCD scope {scope}")
    coverage = "full" if unannotated == 0 else "partial"
    comments.append(f"power annotation: {annotated} pins from the VCD, {unannotated} without activity ({coverage})")
    comments.append("power note: OpenSTA adds the default internal_power group of a sg13g2_dfrbpq_1 clock pin to its when "
                    "groups, so flip-flop clock power counts twice. In a check on this design with that group taken out of a "
                    "copy of the typical library, a clk-domain register with a quiet input fell from 0.62 to 0.31 uW. The sg13g2_lgcp_1 "
                    "clock gates have only a default group on their clock pin, which counts once.")
    comments.append("power groups from OpenSTA's queries in the power pass (all_registers -clock, get_cells, "
                    "get_fanout, report_power -instances)")
    for key, label in POWER_GROUPS:
        comments.append(f"power group {label} ({group_cells[key]} cells): {group_uw[key]:.2f} uW")
    return comments, figures


def main():
    try:
        comments, figures = report()
    except FlowError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for comment in comments:
        print(f"# {comment}")
    print(f"violations = {figures['violations']}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"power_uw = {figures['power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
