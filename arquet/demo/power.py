import random
import re
import shutil
from pathlib import Path

from arquet import processes
from arquet.demo.timing import DRIVER, LOAD_PF, TIMEOUT_S, TimingError, kit_liberty

VECTORS = 1000
PERIOD_NS = 10.0
SEED = 1
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+", re.M)


def vectors(count=VECTORS, seed=SEED):
    """A fixed random sequence of {A, B, CI}, the same for every block."""
    generator = random.Random(seed)
    return [generator.randrange(1 << 17) for _ in range(count)]


def activity_bench(module, count=VECTORS, period_ns=PERIOD_NS):
    return f"""`timescale 1ns/1ps

module activity;
  reg [16:0] vectors [0:{count - 1}];
  reg [7:0] a;
  reg [7:0] b;
  reg carry_in;
  wire [7:0] s;
  wire co;
  integer index;

  {module} dut (.A(a), .B(b), .CI(carry_in), .S(s), .CO(co));

  initial begin
    $readmemh("vectors.hex", vectors);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    for (index = 0; index < {count}; index = index + 1) begin
      {{a, b, carry_in}} = vectors[index];
      #{period_ns};
    end
    $display("applied %0d vectors", index);
    $finish;
  end
endmodule
"""


def run(command, folder, what):
    program = shutil.which(command[0])
    if program is None:
        raise TimingError(f"{command[0]} is not on PATH")
    try:
        result = processes.run([program, *command[1:]], cwd=folder, timeout=TIMEOUT_S)
    except processes.TimedOut:
        raise TimingError(f"{what} ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{command[0]}.log").write_text(log)
    if result.returncode != 0:
        raise TimingError(f"{what} exits with {result.returncode}: {log.strip().splitlines()[-1:]}")
    return log


def block_power(netlist, module, models, liberties, spef, sdc, corner, pdk_root, folder, count=VECTORS):
    """Power in W of a routed block over the fixed random sequence, one vector a clock period."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vectors.hex").write_text("".join(f"{vector:05x}\n" for vector in vectors(count)))
    (folder / "activity.v").write_text(activity_bench(module, count))
    run(["iverilog", "-g2005", "-gno-specify", "-o", "activity.vvp", "activity.v", str(netlist),
         *[str(model) for model in models]], folder, "iverilog")
    log = run(["vvp", "-n", "activity.vvp"], folder, "vvp")
    if f"applied {count} vectors" not in log:
        raise TimingError(f"the activity bench did not apply {count} vectors")

    lines = [f"read_liberty {liberty}" for liberty in liberties]
    lines += [f"read_liberty {kit_liberty(corner, pdk_root)}", f"read_verilog {netlist}", f"link_design {module}",
              f"read_spef {spef}", f"read_sdc {sdc}",
              f"set_driving_cell -lib_cell {DRIVER} -pin X [all_inputs]", f"set_load {LOAD_PF} [all_outputs]",
              "read_vcd -scope activity/dut activity.vcd", "report_power -digits 6", "exit"]
    (folder / "power.tcl").write_text("\n".join(lines) + "\n")
    report = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta")
    return parse_power(report, count)


def parse_power(report, count=VECTORS):
    annotated = re.search(r"^Annotated (\d+) pin activities", report, re.M)
    if annotated is None or int(annotated.group(1)) == 0:
        raise TimingError("the power report annotates no pin activity from the VCD")
    problems = [line for line in report.splitlines() if re.search(r"\b(Error|Warning)\b", line)]
    if problems:
        raise TimingError(f"sta reports: {problems[0].strip()}")
    totals = TOTAL.findall(report)
    if len(totals) != 1:
        raise TimingError("the power report has no single Total line")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise TimingError(f"the power report's Total line does not parse: {totals[0]}") from None
    return {"internal_w": internal, "switching_w": switching, "leakage_w": leakage, "total_w": total}
