"""The golden-model check of a style's structural Verilog: Icarus runs the generated
multiplier built from the cell models, inside a testbench that plays the environment --
a source that presents each operand pair when stage 1 is released (PCB0 high) and
returns its inputs to spacer once stage 1 has taken them (PCB0 low), and a sink that
reads the product when the last stage's handshake bit is valid (after SINK_DELAY), precharges the last
stage (PCB15 low) and releases it when that bit is a spacer again. Every product is
compared with A times B in Python, in order and in number."""
import random
import subprocess

from .. import gds, runs
from ..errors import GigasliceError
from ..params import ROOT
from .schedule import LAST, product
from .styles import STYLES

PATTERNS = [(0x00, 0x00), (0xFF, 0x00), (0xFF, 0x0F), (0xFF, 0xFF)]  # the paper's (Fig. 13)
SEED = 2014
RUN_DIR = gds.BUILD / "mult" / "golden"
# The sink acts like one more stage: it reads the product SINK_DELAY after the handshake
# bit turns valid and releases the last stage SINK_DELAY after it returns to spacer. A sink
# much faster than a stage breaks PS0's delay assumption (a stage's predecessor precharges
# no slower than its successor evaluates and resets): stage 15 would evaluate stage 14's
# old data again. A slower environment is always allowed.
SINK_DELAY = 0.2
TIMEOUT = 5000       # ns


def vectors(random_pairs=100, seed=SEED):
    rng = random.Random(seed)
    return PATTERNS + [(rng.randrange(256), rng.randrange(256)) for _ in range(random_pairs)]


def testbench(style, design, vecs):
    ins, outs = design.inputs, design.outputs
    src_regs = [p for p in ins if p != f"PCB{LAST}"]
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg " + ", ".join(ins) + ";",
             "  wire " + ", ".join(outs) + ";",
             f"  {design.name} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");",
             "  integer got = 0;", "  reg [15:0] prod;",
             "  initial begin",
             "    " + " ".join(f"{p} = 0;" for p in src_regs) + f" PCB{LAST} = 0;"]
    # power-up: every stage precharged, then released (the SPICE bench's supply ramp)
    lines += [f"    force dut.PCB{s} = 1'b0;" for s in range(LAST)]
    lines += ["    #1;"] + [f"    release dut.PCB{s};" for s in range(LAST)] + [f"    PCB{LAST} = 1;"]
    for a, b in vecs:
        early, late = style.tb_data(a, b)
        lines += ["    wait (PCB0 === 1'b1); #0.01;", "    " + " ".join(early) + " #0.01;", "    " + " ".join(late),
                  "    wait (PCB0 === 1'b0); #0.01;", "    " + " ".join(f"{p} = 0;" for p in src_regs)]
    lines += ["  end",
              "  initial begin", "    #1.001;", "    forever begin",
              f"      wait ({style.tb_valid()}); #{SINK_DELAY};",
              f"      prod = {style.tb_product()};",
              "      $display(\"R %0d %h %0t\", got, prod, $realtime); got = got + 1;",
              f"      PCB{LAST} = 0;",
              f"      wait ({style.tb_spacer()}); #{SINK_DELAY};",
              f"      PCB{LAST} = 1;",
              f"      if (got == {len(vecs)}) begin $display(\"DONE %0t\", $realtime); $finish; end",
              "    end", "  end",
              f"  initial begin #{TIMEOUT}; $display(\"TIMEOUT after %0d products\", got); $finish; end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def run(style_name, vecs=None, run_dir=None, design=None):
    """{style, vectors, products, errors, time_ns}: the structural Verilog of the style in
    Icarus against the golden model; design, if given, is the style's design as already built
    (else it is built here)."""
    vecs = vecs if vecs is not None else vectors()
    style = STYLES[style_name]()
    design = design or style.build()
    run_dir = runs.fresh(run_dir or RUN_DIR / style_name)
    (run_dir / f"{design.name}.v").write_text(design.verilog())
    (run_dir / "tb.v").write_text(testbench(style, design, vecs))
    models = sorted(str(p) for p in (ROOT / "models").glob("*.v"))
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "tb.vvp"), str(run_dir / "tb.v"),
                           str(run_dir / f"{design.name}.v"), *models], capture_output=True, text=True)
    if comp.returncode:
        raise GigasliceError(f"iverilog failed on {style_name}: {comp.stderr.strip().splitlines()[:3]}")
    out = subprocess.run(["vvp", "-n", str(run_dir / "tb.vvp")], capture_output=True, text=True).stdout
    (run_dir / "vvp.log").write_text(out)
    got = [int(l.split()[2], 16) for l in out.splitlines() if l.startswith("R ")]
    errors = [f"product {k}: {a:02x}*{b:02x} gave {g:04x}, expected {product(a, b):04x}"
              for k, ((a, b), g) in enumerate(zip(vecs, got)) if g != product(a, b)]
    if len(got) != len(vecs):
        errors.append(f"{len(got)} products for {len(vecs)} operand pairs"
                      + ("; " + next(l for l in out.splitlines() if l.startswith("TIMEOUT")) if "TIMEOUT" in out else ""))
    done = [l for l in out.splitlines() if l.startswith("DONE")]
    return {"style": style_name, "vectors": len(vecs), "products": len(got), "errors": errors,
            "time_ns": float(done[0].split()[1]) / 1000 if done else None}
