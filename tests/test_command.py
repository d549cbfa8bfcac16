"""The startup command benches find their two devices in a flat extraction by
the nets on their terminals: every piece of a device drawn in pieces, with
drain and source in either order, and nothing else; finding nothing fails.
The deck they run saves those devices' currents before its .tran, and a
parameter that the corner's header sets (a swept tramp) replaces the deck's
own default."""

import pytest

from measure import command, figures

FLAT = """* isle_drive, extracted
.subckt isle_drive VDD VSS EN INP FB OUT
X0 xbias_pg xbias_st xbias_vd VSS sg13_lv_nmos w=2u l=0.5u
X1 xbias_vd xbias_st xbias_pg VSS sg13_lv_nmos w=2u l=0.5u
X2 xbias_pg xbias_st VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 xbias_pg xbias_pg VDD VDD sg13_lv_pmos w=40u l=1u ng=4
X4 xbias_nb xbias_pg xbias_sb xbias_sb sg13_lv_pmos
+ w=40u l=1u ng=4
X5 xbias_vc xbias_pg VDD VDD sg13_lv_pmos w=4u l=1u
.ends isle_drive
"""

HIERARCHICAL = """.subckt isle_bias VDD VSS EN ENB PB PC
xms PG ST VD VSS sg13_lv_nmos w=4u l=0.5u
.ends isle_bias
.subckt isle_drive VDD VSS EN INP FB OUT
xbias VDD VSS EN ENB PB PC isle_bias
.ends isle_drive
"""


def test_both_pieces_of_a_split_device_with_swapped_terminals():
    assert command.find(FLAT, "sg13_lv_nmos", "xbias_pg", "xbias_st", "xbias_vd") == ["x0", "x1"]


def test_a_diode_is_told_from_devices_that_share_its_gate():
    assert command.find(FLAT, "sg13_lv_pmos", "xbias_pg", "xbias_pg", "vdd") == ["x3"]


def test_probes_of_the_extraction_and_of_the_schematic():
    flat = command.probes(FLAT)
    assert flat["kick"] == ["@n.xdut.x0.nsg13_lv_nmos[ids]", "@n.xdut.x1.nsg13_lv_nmos[ids]"]
    assert flat["branch"] == ["@n.xdut.x3.nsg13_lv_pmos[ids]"]
    schematic = command.probes(HIERARCHICAL)
    assert schematic["kick"] == ["@n.xdut.xbias.xms.nsg13_lv_nmos[ids]"]


def test_a_device_that_is_not_there_fails():
    missing = FLAT.replace("X3 xbias_pg xbias_pg VDD", "X3 xbias_pg xbias_nb VDD")
    with pytest.raises(figures.MeasureError):
        command.probes(missing)
    with pytest.raises(figures.MeasureError):
        command.find("* no subcircuit here\n", "sg13_lv_nmos", "a", "b", "c")


DECK = """* a slow ramp
.param tramp = 20u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
.save v(vdd)
.tran 1n {tramp + 3u} 0 10n
.end""".splitlines()


def test_the_composed_deck_saves_the_probes_and_takes_the_headers_tramp(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param tramp=1m\n")
    lines = command.compose(DECK, header, "cells.spice", ["@n.xdut.x3.nsg13_lv_pmos[ids]"]).splitlines()
    assert lines[:3] == ["* a slow ramp", f".include {header}", ".include cells.spice"]
    assert not any(line.startswith(".param tramp") for line in lines)
    assert lines.index(".save @n.xdut.x3.nsg13_lv_pmos[ids]") == lines.index(".tran 1n {tramp + 3u} 0 10n") - 1


def test_the_decks_default_stands_where_the_header_sets_none(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    assert ".param tramp = 20u" in command.compose(DECK, header, "cells.spice", []).splitlines()


def test_an_rc_extraction_s_net_pieces_are_their_nets():
    rc = (FLAT.replace("X0 xbias_pg xbias_st xbias_vd VSS", "X0 xbias_pg__a_568_2586t3 xbias_st xbias_vd__a_400_2586t1 VSS__label1xt81")
          .replace("X3 xbias_pg xbias_pg VDD VDD", "X3 xbias_pg__a_1_2t0 xbias_pg__a_1_2t1 VDD__label1xt2 VDD__label1xt3"))
    assert command.find(rc, "sg13_lv_nmos", "xbias_pg", "xbias_st", "xbias_vd") == ["x0", "x1"]
    assert command.find(rc, "sg13_lv_pmos", "xbias_pg", "xbias_pg", "vdd") == ["x3"]
