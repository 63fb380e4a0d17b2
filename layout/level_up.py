#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import command  # noqa: E402
from level_row import Shifter  # noqa: E402

WIDTH = 13.5


def build(layout):
    cell = Shifter(layout, "level_up", WIDTH)

    # input inverter in thin oxide on vddl
    cell.device("mn_invert", "n", "nmos", 0.5, 0.13, 1.4, ["vss", "ab"], "a", thick=False, gate_x=1.55)
    cell.device("mp_invert", "l", "pmos", 1.0, 0.13, 1.4, ["vddl", "ab"], "a", thick=False, gate_x=1.55)

    # latch, each pull-down under the pull-up on its drain
    cell.device("mn_set", "n", "nmos", 4.0, 0.45, 3.35, ["vss", "nb", "vss"], "a", ng=2, gate_x=3.5)
    cell.device("mn_reset", "n", "nmos", 4.0, 0.45, 5.9, ["vss", "n", "vss"], "ab", ng=2, gate_x=6.05)
    cell.device("mp_reset", "d", "pmos", 0.3, 2.0, 1.8, ["vdd", "nb"], "n", gate_x=2.6)
    cell.device("mp_set", "d", "pmos", 0.3, 2.0, 6.73, ["n", "vdd"], "nb", gate_x=8.0)

    # output drivers
    cell.device("mn_y", "n", "nmos", 1.0, 0.45, 9.95, ["vss", "y"], "nb", gate_x=10.12)
    cell.device("mp_y", "d", "pmos", 2.0, 0.4, 10.0, ["vdd", "y"], "nb", gate_x=10.12)
    cell.device("mn_yb", "n", "nmos", 1.0, 0.45, 11.68, ["vss", "yb"], "n", gate_x=11.85)
    cell.device("mp_yb", "d", "pmos", 2.0, 0.4, 11.73, ["vdd", "yb"], "n", gate_x=11.85)

    # input and its complement in the lower channel
    cell.wire("a", 1.55, [("mn_invert", "g"), ("mp_invert", "g")], [(1, 0)], edge="bottom")
    cell.wire("a", 3.5, [("mn_set", "g")], [(1, 0)])
    cell.wire("ab", 2.06, [("mn_invert", 1), ("mp_invert", 1)], [(1, 1)])
    cell.wire("ab", 6.05, [("mn_reset", "g")], [(1, 1)])

    # latch nodes cross in the upper channel
    cell.wire("nb", 4.33, [("mn_set", 1), ("mp_reset", 1)], [(2, 1)])
    cell.wire("nb", 8.0, [("mp_set", "g")], [(2, 1)])
    cell.wire("nb", 10.12, [("mn_y", "g"), ("mp_y", "g")], [(2, 1)])
    cell.wire("n", 6.88, [("mn_reset", 1), ("mp_set", 0)], [(2, 0)])
    cell.wire("n", 2.6, [("mp_reset", "g")], [(2, 0)])
    cell.wire("n", 11.85, [("mn_yb", "g"), ("mp_yb", "g")], [(2, 0)])

    cell.wire("y", 10.93, [("mn_y", 1), ("mp_y", 1)], edge="top")
    cell.wire("yb", 12.66, [("mn_yb", 1), ("mp_yb", 1)], edge="top")
    return cell.finish()


if __name__ == "__main__":
    command({"level_up": build})
