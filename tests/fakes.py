"""Test fakes: a corner for decks of ideal elements, no kit and no cells."""
import os


class FakeCorner:
    """What benches/wacmd/spice.py's Corner gives a run, in a folder of the test's own."""

    def __init__(self, tmp):
        self.name = "tt"
        self.vdd = 1.8
        self.dir = str(tmp)
        self.header = os.path.join(str(tmp), "header.spice")
        self.netlist = os.path.join(str(tmp), "cells.spice")
        open(self.header, "w").write(".param vdd=1.8\n")
        open(self.netlist, "w").write("* no cells\n")
