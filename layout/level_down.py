#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import command  # noqa: E402
from level_row import Shifter  # noqa: E402

WIDTH = 10.6


def build(layout):
    cell = Shifter(layout, "level_down", WIDTH)

    # sharpening inverter on vdd
    cell.device("mn_sharpen", "n", "nmos", 1.0, 0.45, 0.7, ["vss", "qb"], "a", gate_x=0.85)
    cell.device("mp_sharpen", "d", "pmos", 2.0, 0.4, 0.75, ["vdd", "qb"], "a", gate_x=0.85)

    # thick inverter on vddl, its gate swinging to vdd
    cell.device("mn_drop", "n", "nmos", 0.5, 0.45, 2.43, ["vss", "qd"], "qb", gate_x=2.58)
    cell.device("mp_drop", "l", "pmos", 4.0, 0.4, 2.48, ["vddl", "qd", "vddl"], "qb", ng=2, gate_x=2.58)

    # clock buffer in thin oxide
    cell.device("mn_buffer", "n", "nmos", 0.75, 0.13, 5.55, ["vss", "clkb"], "qd", thick=False, gate_x=5.7)
    cell.device("mp_buffer", "l", "pmos", 1.5, 0.13, 5.55, ["vddl", "clkb"], "qd", thick=False, gate_x=5.7)
    cell.device("mn_clk", "n", "nmos", 3.0, 0.13, 6.96, ["vss", "clk", "vss"], "clkb", ng=2, thick=False,
                gate_x=8.13)
    cell.device("mp_clk", "l", "pmos", 6.0, 0.13, 6.96, ["vddl", "clk", "vddl", "clk", "vddl"], "clkb", ng=4,
                thick=False, gate_x=8.13)

    cell.wire("a", 0.85, [("mn_sharpen", "g"), ("mp_sharpen", "g")], edge="top")
    cell.wire("qb", 1.68, [("mn_sharpen", 1), ("mp_sharpen", 1)], [(1, 0)])
    cell.wire("qb", 2.58, [("mn_drop", "g"), ("mp_drop", "g")], [(1, 0)])
    cell.wire("qd", 3.41, [("mn_drop", 1), ("mp_drop", 1)], [(1, 0)])
    cell.wire("qd", 5.7, [("mn_buffer", "g"), ("mp_buffer", "g")], [(1, 0)])
    cell.wire("clkb", 6.21, [("mn_buffer", 1), ("mp_buffer", 1)], [(1, 0)])
    cell.wire("clkb", 8.13, [("mn_clk", "g"), ("mp_clk", "g")], [(1, 0)])
    cell.wire("clk", 7.62, [("mn_clk", 1), ("mp_clk", 1)], [(1, 1)], edge="bottom")
    cell.wire("clk", 8.64, [("mp_clk", 3)], [(1, 1)])
    return cell.finish()


if __name__ == "__main__":
    command({"level_down": build})
