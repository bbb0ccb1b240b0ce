"""Expected outputs from the cell's behavioural Verilog model, run in Icarus Verilog.

The generated testbench gives the electrical bench's timing (chain.py: vector n reaches the cell's
phi0 in cycle n+1): ideal stimulus on phase 2 -> one driver stage per dual-rail input on phi3 -> DUT
on phi0 -> load stage on phi1 (the electrical bench's two extracted driver stages start one phase
earlier), and prints DUT OUT/OUTB at mid phi0-high of each cycle.  Driver and load stages are the
BN_BUF_1 model, the DUT is the cell's own model, connected by port name.
"""
import shutil
import subprocess
from pathlib import Path

from .. import library

REFERENCE_MODEL = library.CELLS_DIR / "BN_BUF_1" / "BN_BUF_1.v"

TB_TEMPLATE = """`timescale 1ps/1ps
module tb;
  localparam integer T = {period_ps};
  localparam integer N = {cycles};
  localparam integer K = {width};
  reg p0 = 0, p1 = 0, p2 = 0, p3 = 0;
  reg [K-1:0] in_bits [0:N-1];
  reg [K-1:0] src = 0, srcb = 0;
  wire [K-1:0] drv, drvb;
  wire dut, dutb, ld, ldb;
  integer n, m;
  // digital view of power clock k: 1 during its rise and high plateau, starting at k*T/4
  initial forever begin p0 = 1; #(T/2); p0 = 0; #(T/2); end
  initial begin #(T/4);   forever begin p1 = 1; #(T/2); p1 = 0; #(T/2); end end
  initial begin #(T/2);   forever begin p2 = 1; #(T/2); p2 = 0; #(T/2); end end
  initial begin #(3*T/4); forever begin p3 = 1; #(T/2); p3 = 0; #(T/2); end end
{drivers}
  {cell} dut_stage({dut_ports}, .phi0(p0), .phi2(p2), .phi3(p3), .OUT(dut), .OUTB(dutb));
  BN_BUF_1 load_stage(.IN(dut), .INB(dutb), .phi0(p1), .phi2(p3), .phi3(p0), .OUT(ld), .OUTB(ldb));
  // stimulus: vector n is a phase-2 pulse, valid (digitally) from nT + T/2 to nT + T;
  // bit K-1-i of a vector is input i (the file holds the first input leftmost)
  initial begin
    $readmemb("{bits_file}", in_bits);
    for (n = 0; n < N; n = n + 1) begin
      #(T/2); src = in_bits[n]; srcb = ~in_bits[n];
      #(T/2); src = 0; srcb = 0;
    end
  end
  // sample the DUT at mid phi0-high of every cycle: nT + 3T/8
  initial begin
    #(3*T/8);
    for (m = 0; m < N; m = m + 1) begin
      $display("SAMPLE %0d %b %b", m, dut, dutb);
      #(T);
    end
    $finish;
  end
endmodule
"""


def testbench(spec, vectors, bits_file, period_ps=40000):
    k = len(spec.pairs)
    drivers, dut_ports = [], []
    for i, (true, comp) in enumerate(spec.pairs):
        bit = k - 1 - i
        drivers.append(f"  BN_BUF_1 driver_{true}(.IN(src[{bit}]), .INB(srcb[{bit}]), .phi0(p3), .phi2(p1), "
                       f".phi3(p2), .OUT(drv[{bit}]), .OUTB(drvb[{bit}]));")
        dut_ports += [f".{true}(drv[{bit}])", f".{comp}(drvb[{bit}])"]
    return TB_TEMPLATE.format(period_ps=period_ps, cycles=len(vectors), width=k, cell=spec.name,
                              drivers="\n".join(drivers), dut_ports=", ".join(dut_ports),
                              bits_file=Path(bits_file).as_posix())


def expected_samples(verilog_model, spec, vectors, workdir, period_ps=40000):
    """Run the Verilog model on `vectors` (one tuple of true-input bits per cycle, in pin order);
    return per-cycle (OUT, OUTB) as '0'/'1'/'x' characters."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found on PATH; the Verilog reference model cannot run")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bits_file = workdir / "stimulus.bits"
    bits_file.write_text("".join("".join(map(str, v)) + "\n" for v in vectors))
    tb = workdir / "tb.v"
    tb.write_text(testbench(spec, vectors, bits_file, period_ps))
    exe = workdir / "tb.vvp"
    sources = [str(tb), str(verilog_model)]
    if Path(verilog_model).resolve() != REFERENCE_MODEL.resolve():
        sources.append(str(REFERENCE_MODEL))
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(exe), *sources],
                              capture_output=True, text=True, check=False)
    if compiled.returncode:
        raise RuntimeError(f"iverilog failed on {verilog_model}:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True)
    samples = {}
    for line in run.stdout.splitlines():
        if line.startswith("SAMPLE"):
            _, n, out, outb = line.split()
            samples[int(n)] = (out.lower(), outb.lower())
    if len(samples) != len(vectors):
        raise RuntimeError(f"Verilog model printed {len(samples)} samples, expected {len(vectors)}")
    return [samples[n] for n in range(len(vectors))]
