"""The decoder macro's Verilog model (what Icarus runs against the extracted macro).

Cycle behaviour, as the circuit is clocked (docs/macro.md):
  posedge CLK  the register takes {EN, A} (SE=0) or shifts SI in (SE=1); RN low clears it
               at once (SO = the last bit of the chain, EN)
  CLK low      the predecoders evaluate the register's outputs (CLKB = !CLKR is high):
               a latch open while CLK is low, so a reset that clears the register while
               CLK is low reaches the lines before the next rising edge, as in the
               circuit; they hold their active-low lines while CLK is high
  posedge CLK  the row gates evaluate the lines and hold X while CLK is low; WL = !X
So WL[i] is high, from a rising edge to the next, for the address (and EN) the register
took one rising edge earlier.
"""
from __future__ import annotations

from .macro import MacroSpec
from .cells.predecoder import FUNCTIONS


def _line_expr(hi: str, lo: str | None, out: str) -> str:
    f = FUNCTIONS[out].replace("A1", hi).replace("A0", lo if lo else "1'b0")
    return f.replace("!", "~")


def lines(ms: MacroSpec) -> list[tuple[str, str]]:
    """(line name, Verilog expression of the register bits r_<bit>) of every predecoded
    line the rows use."""
    out = []
    for gi, (hi, lo) in enumerate(ms.groups()):
        for k in range(4):
            if hi == "EN" and k < 2:
                continue
            out.append((f"p{gi}_yn{k}", _line_expr(f"r_{hi}", f"r_{lo}" if lo else None, f"YN{k}")))
    return out


def verilog(ms: MacroSpec, t: dict | None = None) -> str:
    """t: specify numbers (ns), as macro_views.model_figures gives them: clk_wl_rise,
    clk_wl_fall, clk_so, rn_so, recovery, removal, rn_assert_setup, rn_assert_hold, and
    setup / hold, each a dict pin -> ns (every input of the register has its own)."""
    t = t or {}
    f = lambda k: f"{t.get(k, 0.0):.4f}"
    fp = lambda k, p: f"{t.get(k, {}).get(p, 0.0):.4f}"
    bits = ms.flops()
    n = ms.words
    ins = ["SI", "SE", "RN"] + bits if ms.register else sorted({b for g in ms.groups() for b in g if b})
    L = ["`celldefine",
         f"module {ms.name} (CLK, {', '.join(ins)}, {'SO, ' if ms.register else ''}WL);",
         f"  input CLK, {', '.join(ins)};"]
    if ms.register:
        L.append("  output SO;")
    L.append(f"  output [{n - 1}:0] WL;")
    L += [f"  reg r_{b};" for b in bits]
    L.append("  reg notifier;")
    if ms.register:
        chain = ["SI"] + [f"r_{b}" for b in bits[:-1]]
        L.append("  always @(posedge CLK or negedge RN)")
        L.append("    if (RN === 1'b0) begin " + " ".join(f"r_{b} <= 1'b0;" for b in bits) + " end")
        L.append("    else if (SE === 1'b1) begin "
                 + " ".join(f"r_{b} <= {c};" for b, c in zip(bits, chain)) + " end")
        L.append("    else if (SE === 1'b0) begin " + " ".join(f"r_{b} <= {b};" for b in bits) + " end")
        L.append("    else begin " + " ".join(f"r_{b} <= 1'bx;" for b in bits) + " end")
        L.append("  always @(notifier) begin " + " ".join(f"r_{b} <= 1'bx;" for b in bits) + " end")
        L.append(f"  assign SO = r_{bits[-1]};")
    else:
        L.append("  always @(*) begin " + " ".join(f"r_{b} = {b};" for b in bits if b in ins) + " end")
    ls = lines(ms)
    L += [f"  reg {name};" for name, _ in ls]
    L.append("  always @(*) if (CLK === 1'b0) begin " + " ".join(f"{nm} = {e};" for nm, e in ls) + " end")
    L.append(f"  reg [{n - 1}:0] x;")
    rows = []
    for w in range(n):
        terms = " | ".join(f"p{gi}_{yn.lower()}" for gi, yn in ms.lines(w))
        rows.append(f"x[{w}] <= {terms};")
    L.append("  always @(posedge CLK) begin")
    L += [f"    {r}" for r in rows]
    L.append("  end")
    L.append("  assign WL = ~x;")
    L.append("  specify")
    L.append(f"    (posedge CLK *> (WL +: 1'b1)) = ({f('clk_wl_rise')}, {f('clk_wl_fall')});")
    if ms.register:
        L.append(f"    (posedge CLK => (SO +: 1'b1)) = ({f('clk_so')}, {f('clk_so')});")
        L.append(f"    (negedge RN => (SO +: 1'b0)) = ({f('rn_so')}, {f('rn_so')});")
        for p in ["SI", "SE"] + bits:
            L.append(f"    $setuphold(posedge CLK, {p}, {fp('setup', p)}, {fp('hold', p)}, notifier);")
        L.append(f"    $recrem(posedge RN, posedge CLK, {f('recovery')}, {f('removal')}, notifier);")
        L.append(f"    $setuphold(posedge CLK, negedge RN, {f('rn_assert_setup')}, {f('rn_assert_hold')}, notifier);")
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)
