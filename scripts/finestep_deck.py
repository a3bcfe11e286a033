#!/usr/bin/env python3
"""Types out benches/finestep.sp, whose fifteen stepped fine-unit sources follow one regular pattern.

The deck runs one direction of the fine steps: with down = 0 the fine code goes from 15 to 30, with
down = 1 from 30 to 15, one unit each dwell. The two directions run as two runs side by side, each half
as long as one run up and back."""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNITS = 30
FIXED = 15


def deck():
    lines = [
        "* purtone fine steps while running: fine code 15 to 30 (down = 0) or 30 to 15 (down = 1),",
        "* one unit each dwell, at coarse code 8",
        "* typed out by scripts/finestep_deck.py",
        ".include spice/purtone.spice",
        "* KLU and device bypass give the same figures here within 0.2% in two thirds of the time",
        ".option klu bypass=1",
        "* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway",
        ".nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}",
        ".param lead=110n dwell=50n down=0 vref_v=1.355 vbd_v=1.1",
        "",
        "xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk",
        "+ " + " ".join(f"t{unit}" for unit in range(FIXED)),
        "+ " + " ".join(f"t{unit}" for unit in range(FIXED, UNITS)),
        "+ clkdiv noclk purtone",
        "",
        "vsup vsrc 0 {vdd}",
        "rsup vsrc vdd 0.2",
        "ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)",
        "ren ensrc en 50",
    ]
    for bit, level in enumerate(["0", "0", "0", "{vdd}"]):
        lines += [f"vt{bit} t{bit}src 0 {level}", f"rt{bit} t{bit}src trim{bit} 50"]
    lines += [
        "vrefsrc vrefs 0 {vref_v}",
        "rref vrefs vref 1k",
        "vbdsrc vbds 0 {vbd_v}",
        "rbd vbds vbd 1k",
        "ibias ibias 0 10u",
        "cclk clk 0 50f",
        "cdiv clkdiv 0 25f",
        "cnoclk noclk 0 5f",
        "",
        "* units 0 to 14 stay on, fine code 15",
        "vfix fix 0 {vdd}",
    ]
    lines += [f"rf{unit} fix t{unit} 50" for unit in range(FIXED)]
    lines += ["", "* up: unit k turns on at lead + (k - 15) dwells; down: all on from the start, unit k turns off",
              "* at lead + (29 - k) dwells; 100 ps edges"]
    for unit in range(FIXED, UNITS):
        up, down = unit - FIXED, UNITS - 1 - unit
        at = f"lead+((1-down)*{up}+down*{down})*dwell"
        lines.append(f"vs{unit} s{unit} 0 pwl(0 {{down*vdd}} {{{at}}} {{down*vdd}} {{{at}+100p}} {{(1-down)*vdd}})")
        lines.append(f"rs{unit} s{unit} t{unit} 50")
    lines += [
        "",
        "* stand-in for device noise, as in the startup bench",
        "inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)",
        "",
        ".control",
        "save v(xdut.lp) v(xdut.ln) v(clk)",
        "tran 20p 860n 0 20p",
        "let vd = v(xdut.lp) - v(xdut.ln)",
        "let clk = v(clk)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata finestep.dat vd clk",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    with open(os.path.join(ROOT, "benches", "finestep.sp"), "w") as handle:
        handle.write(deck())


if __name__ == "__main__":
    main()
