#!/usr/bin/env python3
"""Flow bench: the sequencer through OpenROAD-flow-scripts on sky130hd, and the routed design's own checks."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic  # noqa: E402

ROOT = os.getcwd()
DESIGN = "trimseq"
PLATFORM = "sky130hd"
CONFIG = "flow/config.mk"
SDC = "flow/trimseq.sdc"
TESTBENCH = "rtl/trimseq_bench.sv"

POWER_PERIOD_NS = 8.0
POWER_VDD = 1.8

DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# cells with no logic, left out of the cell count and area
PHYSICAL_ONLY = r"__(fill|tapvpwrvgnd|decap)_"

# pin shapes of these GDS layers are merged into the drawn metal before DRC (li1, met1 to met5)
METAL_LAYERS = (67, 68, 69, 70, 71, 72)
PIN_PURPOSE = 16
DRAWN_PURPOSE = 20


class BenchError(Exception):
    pass


def run(command, log, cwd=None):
    """Run a tool to completion, its output in log; returns the output."""
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log}")
    return result.stdout


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


class Flow:
    def __init__(self, folder):
        self.folder = folder
        self.flow_home = environment("FLOW_HOME")
        self.pdk_root = environment("PDK_ROOT")
        self.work_home = os.path.join(folder, "orfs")
        self.results = os.path.join(self.work_home, "results", PLATFORM, DESIGN, "base")
        self.make = ["make", "-C", self.flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, CONFIG)}",
                     f"WORK_HOME={self.work_home}"]

    def result(self, name):
        path = os.path.join(self.results, name)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise BenchError(f"the flow wrote no {name}")
        return path

    def folder_for(self, name):
        path = os.path.join(self.folder, name)
        shutil.rmtree(path, ignore_errors=True)
        os.makedirs(path)
        return path

    # rtl to gds
    def build(self):
        shutil.rmtree(self.work_home, ignore_errors=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        run(self.make, os.path.join(self.folder, "flow.log"))
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
            self.result(name)
        return wall, cpu

    def corner_libraries(self):
        """The Liberty files that the flow repaired against, as config.mk gives them."""
        text = run(self.make + ["-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                   os.path.join(self.folder, "corners.log"))
        libraries = {}
        for line in text.splitlines():
            match = re.match(r"^(SLOW|FAST)_LIB_FILES: (\S+)\s*$", line)
            if match:
                libraries[match.group(1).lower()] = match.group(2)
        if set(libraries) != {"slow", "fast"}:
            raise BenchError("config.mk gives no single SLOW_LIB_FILES and FAST_LIB_FILES")
        return libraries

    # one corner's Liberty alone, the routed parasitics and a derate
    def slack(self, corner, library, check):
        folder = self.folder_for(f"sta_{corner}")
        report = os.path.join(folder, f"{check}.rpt")
        script = os.path.join(folder, "sta.tcl")
        write(script, f"""read_liberty {library}
read_verilog {self.result("6_final.v")}
link_design {DESIGN}
read_sdc {os.path.join(ROOT, SDC)}
set_propagated_clock [all_clocks]
read_spef {self.result("6_final.spef")}
set_timing_derate -early {DERATE_EARLY}
set_timing_derate -late {DERATE_LATE}

# unconstrained endpoints are left out, because the false paths make the first synchroniser stages so
check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks

# drivers without parasitics, other than the open outputs of clock loads and tie cells
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found*" $name]}} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {{![catch {{get_full_name $net}}]}} {{
    puts "unannotated driver $name"
    incr unannotated
  }}
}}
puts "unannotated_drivers = $unannotated"
puts "registers = [llength [all_registers]]"

report_checks -path_delay {check} -group_path_count 10 -fields {{slew cap input_pins}} -digits 3 > {report}
report_worst_slack -{check} -digits 4
""")
        text = run(["sta", "-no_init", "-no_splash", "-exit", script], os.path.join(folder, "sta.log"), cwd=folder)
        if re.search(r"^(Warning|Error)", text, re.MULTILINE):
            raise BenchError(f"sta at the {corner} corner warned, see {folder}/sta.log")
        unannotated = re.search(r"^unannotated_drivers = (\d+)$", text, re.MULTILINE)
        registers = re.search(r"^registers = (\d+)$", text, re.MULTILINE)
        worst = re.search(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
        if not (unannotated and registers and worst):
            raise BenchError(f"sta at the {corner} corner printed no slack, see {folder}/sta.log")
        if int(unannotated.group(1)):
            raise BenchError(f"{unannotated.group(1)} driven nets have no parasitics at the {corner} corner")
        if not int(registers.group(1)):
            raise BenchError("sta found no registers")
        return float(worst.group(1))

    # the kit's KLayout deck sky130A_mr.drc with its front-end, back-end, off-grid and floating-metal groups,
    # the deck that signoff runs on a block. It reads drawn metal only, and the flow writes its pins on the pin
    # purpose alone, so a copy of the GDS with the pins merged into the metal is checked.
    # supply current at tt, 1.8 V, with CLKDIV at 2 GHz / 16 and FTRIM, SSC, EN and NOCLK static; the
    # registers' and the clock tree's internal power dominate, so OpenSTA's default activity inside is kept
    def current(self):
        folder = self.folder_for("power")
        script = os.path.join(folder, "power.tcl")
        library = os.path.join(self.pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                               "sky130_fd_sc_hd__tt_025C_1v80.lib")
        write(script, f"""read_liberty {library}
read_verilog {self.result("6_final.v")}
link_design {DESIGN}
create_clock -name clkdiv -period {POWER_PERIOD_NS} [get_ports CLKDIV]
set_propagated_clock [all_clocks]
read_spef {self.result("6_final.spef")}
set_power_activity -input -activity 0.0
report_power -digits 6
""")
        text = run(["sta", "-no_init", "-no_splash", "-exit", script], os.path.join(folder, "sta.log"), cwd=folder)
        if re.search(r"^(Warning|Error)", text, re.MULTILINE):
            raise BenchError(f"sta's power run warned, see {folder}/sta.log")
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
        if not total:
            raise BenchError(f"sta printed no total power, see {folder}/sta.log")
        return 1e6 * float(total.group(1)) / POWER_VDD

    def drc(self):
        folder = self.folder_for("drc")
        merged = os.path.join(folder, f"{DESIGN}_drc.gds")
        prepare = os.path.join(folder, "merge_pins.py")
        write(prepare, f"""import klayout.db as db

layout = db.Layout()
layout.read({self.result("6_final.gds")!r})
for number in {METAL_LAYERS!r}:
    pins = layout.find_layer(number, {PIN_PURPOSE})
    if pins is None:
        continue
    drawn = layout.layer(number, {DRAWN_PURPOSE})
    for cell in layout.each_cell():
        cell.shapes(drawn).insert(cell.shapes(pins))
layout.write({merged!r})
""")
        run(["klayout", "-b", "-r", prepare], os.path.join(folder, "merge_pins.log"))
        deck = os.path.join(self.pdk_root, "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
        database = os.path.join(folder, "drc.lyrdb")
        run(["klayout", "-b", "-r", deck, "-rd", f"input={merged}", "-rd", f"top_cell={DESIGN}",
             "-rd", f"report={database}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
             "-rd", "floating_met=1", "-rd", "seal=0", "-rd", "thr=1"], os.path.join(folder, "drc.log"))
        if not os.path.isfile(database):
            raise BenchError("the DRC deck wrote no report")
        tree = ElementTree.parse(database).getroot()
        rules = tree.findall("./categories/category")
        if not rules:
            raise BenchError("the DRC report lists no rules")
        items = tree.findall("./items/item")
        counts = {}
        for item in items:
            rule = item.findtext("category", "").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
        for rule, count in sorted(counts.items()):
            print(f"drc {rule}: {count}")
        return len(items)

    # antennas, the cell count and a netlist with supplies, from the final database
    def database(self):
        folder = self.folder_for("odb")
        report = os.path.join(folder, "antenna.rpt")
        self.powered = os.path.join(folder, f"{DESIGN}_powered.v")
        script = os.path.join(folder, "odb.tcl")
        write(script, f"""read_db {self.result("6_final.odb")}
check_antennas -report_file {report}

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[regexp {{{PHYSICAL_ONLY}}} [$master getName]]}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}}]
}}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
puts "core_area_um2 = [format %.1f [expr {{double([[ord::get_db_core] area]) / $micron / $micron}}]]"
puts "die_area_um2 = [format %.1f [expr {{double([[$block getDieArea] area]) / $micron / $micron}}]]"

write_verilog -include_pwr_gnd {self.powered}
""")
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                   os.path.join(folder, "odb.log"), cwd=folder)
        figures = {}
        for name in ("cells", "area_um2", "core_area_um2", "die_area_um2"):
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                raise BenchError(f"openroad printed no {name}")
            figures[name] = int(match.group(1)) if name == "cells" else float(match.group(1))
        antennas = re.search(r"ANT-0002\] Found (\d+) net violations", text)
        if not antennas or not os.path.isfile(report):
            raise BenchError("check_antennas gave no count of nets")
        figures["antenna_violations"] = int(antennas.group(1))
        if not figures["cells"]:
            raise BenchError("the final database has no cells")
        if not os.path.isfile(self.powered):
            raise BenchError("openroad wrote no netlist with supplies")
        return figures

    # the testbench on the flow's own netlist with the kit's cell models
    def gate_level(self):
        folder = self.folder_for("gate")
        models = os.path.join(self.pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
        sources = [os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"),
                   self.result("6_final.v"), TESTBENCH]
        try:
            checks, failures, messages = logic.run_bench(folder, "gate", {}, sources,
                                                         ["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"])
        except logic.BenchError as error:
            raise BenchError(f"gate-level testbench: {error}")
        for message in messages:
            print(f"gate: {message}")
        return checks, failures

    # magic extracts the final GDS as streamed, and netgen compares it cell by cell and at the top with the final
    # netlist and the kit's cell netlists
    def lvs(self):
        folder = self.folder_for("lvs")
        extracted = os.path.join(folder, f"{DESIGN}.spice")
        script = os.path.join(folder, "extract.tcl")
        write(script, f"""gds readonly true
gds read {self.result("6_final.gds")}
load {DESIGN}
select top cell
extract path {folder}
extract no all
extract all
ext2spice lvs
ext2spice -p {folder} -o {extracted}
quit -noprompt
""")
        magicrc = os.path.join(self.pdk_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
        with open(os.devnull) as empty:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, script], cwd=folder,
                                    stdin=empty, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        write(os.path.join(folder, "extract.log"), result.stdout)
        if result.returncode != 0 or not os.path.isfile(extracted):
            raise BenchError(f"magic wrote no extracted netlist, see {folder}/extract.log")

        source = os.path.join(folder, f"{DESIGN}_source.v")
        plain_names(self.powered, source)
        cells = os.path.join(self.pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
        setup = os.path.join(self.pdk_root, "sky130A", "libs.tech", "netgen", "sky130A_setup.tcl")
        output = os.path.join(folder, "lvs.out")
        script = os.path.join(folder, "lvs.tcl")
        write(script, f"""set layout [readnet spice {extracted}]
set source [readnet spice {cells}]
readnet verilog {source} $source
lvs "$layout {DESIGN}" "$source {DESIGN}" {setup} {output} -json
""")
        run(["netgen", "-batch", "source", script], os.path.join(folder, "netgen.log"), cwd=folder)
        return lvs_mismatches(output, os.path.join(folder, "lvs.json"))


def plain_names(netlist, target):
    """The netlist with every escaped identifier renamed to a plain one, since netgen can merge escaped names."""
    with open(netlist) as handle:
        text = handle.read()
    taken = set(re.findall(r"[A-Za-z_]\w*", text))
    names = {}

    def rename(match):
        escaped = match.group(1)
        if escaped not in names:
            base = "escaped_" + re.sub(r"\W", "_", escaped)
            name, suffix = base, 1
            while name in taken:
                name, suffix = f"{base}_{suffix}", suffix + 1
            taken.add(name)
            names[escaped] = name
        return names[escaped]

    write(target, re.sub(r"\\(\S+)(?=\s)", rename, text))


def lvs_mismatches(output, summary):
    """Unmatched nets and devices, and differing counts, over every compared circuit."""
    if not os.path.isfile(output) or not os.path.isfile(summary):
        raise BenchError("netgen wrote no report")
    with open(output) as handle:
        text = handle.read()
    final = re.findall(r"^Final result: (.*)$", text, re.MULTILINE)
    if not final:
        raise BenchError("netgen's report has no final result")
    with open(summary) as handle:
        circuits = json.load(handle)
    mismatches = 0
    compared = 0
    for circuit in circuits:
        if "devices" not in circuit:
            continue
        compared += 1
        for group in circuit["badnets"] + circuit["badelements"]:
            mismatches += max(len(side) for side in group) if group else 1
        if circuit["nets"][0] != circuit["nets"][1]:
            mismatches += 1
        if sorted(map(tuple, circuit["devices"][0])) != sorted(map(tuple, circuit["devices"][1])):
            mismatches += 1
    if not compared:
        raise BenchError("netgen compared no circuits")
    if final[-1].strip() != "Circuits match uniquely.":
        print(f"lvs: {final[-1].strip()}")
        mismatches = max(mismatches, 1)
    if re.search(r"property errors|pin mismatch|Top level cell failed pin matching", text, re.IGNORECASE):
        mismatches = max(mismatches, 1)
    return mismatches


def main(argv=None):
    folder = logic.run_folder(argv, "flow")
    if folder is None:
        return 2

    figures = {}
    errors = []

    def step(name, action):
        try:
            return action()
        except (BenchError, OSError, ValueError, KeyError, ElementTree.ParseError) as error:
            errors.append(f"{name}: {error}")
            return None

    try:
        flow = Flow(folder)
        wall, cpu = flow.build()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    libraries = step("corners", flow.corner_libraries)
    if libraries:
        figures["setup_slack_ns"] = step("setup", lambda: flow.slack("slow", libraries["slow"], "max"))
        figures["hold_slack_ns"] = step("hold", lambda: flow.slack("fast", libraries["fast"], "min"))
    figures["drc_violations"] = step("drc", flow.drc)
    database = step("database", flow.database)
    if database:
        figures.update(database)
        figures["lvs_mismatches"] = step("lvs", flow.lvs)
    figures["current_ua"] = step("current", flow.current)
    gate = step("gate", flow.gate_level)
    if gate:
        figures["gate_checks"], figures["gate_failures"] = gate
    figures["flow_wall_s"] = round(wall, 1)
    figures["flow_cpu_s"] = round(cpu, 1)

    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
