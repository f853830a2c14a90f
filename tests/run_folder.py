INVERTER = """\
.subckt inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends inv
"""


def write_run_folder(folder, log, inverters=1):
    """A run folder as signoff leaves it: the deck, a chain of two-transistor inverters as its cells, and ngspice's log."""
    chain = "".join(f"xinv{index} n{index} n{index + 1} vdd 0 inv\n" for index in range(inverters))
    (folder / "run.sp").write_text("* run at tt, 1.20 V, 27 C\n.include cells.spice\n" + chain + ".end\n")
    (folder / "cells.spice").write_text(INVERTER)
    (folder / "run.log").write_text(log)
