import numpy as np
import pytest

from lovage import breakdown, budget
from lovage.waveform import WaveformError

VDD = 1.8
NFET = budget.DEVICE_CAPACITANCE["nfet"]
PFET = budget.DEVICE_CAPACITANCE["pfet"]

INVERTER = """* two inverters and a load
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
.ends
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
cwire mid vss 3.5f
.ends
xm in out vdd 0 pair
cload out 0 10f
"""


def pair():
    return budget.flatten(*budget.parse([INVERTER]))


def junction(unit, width, area, perimeter):
    return (unit["junction_area"] * area + unit["junction_sidewall"] * (perimeter - width)
            + unit["drain_overlap"] * width)


def test_inverter_pair_capacitance_by_hand():
    devices, capacitors = pair()
    table = budget.net_capacitance(devices, capacitors)
    gate = (NFET["gate_area"] * 0.15 + NFET["gate_overlap"]) * 1 + (PFET["gate_area"] * 0.15 + PFET["gate_overlap"]) * 2
    drains = junction(NFET, 1, 0.29, 2.58) + junction(PFET, 2, 0.58, 4.58)
    mid = table["xm.mid"]
    assert mid["wire"] == pytest.approx(3.5e-15)
    assert mid["gate"] == pytest.approx(gate)
    assert mid["junction"] == pytest.approx(drains)
    # by hand: 1.27 fF for the nfet's gate and 2.11 fF for the pfet's; 0.74 and 0.99 fF of drain
    assert gate == pytest.approx(3.38e-15, rel=0.01)
    assert drains == pytest.approx(1.73e-15, rel=0.01)
    assert sum(table["out"].values()) == pytest.approx(10e-15 + drains)
    assert table["in"]["gate"] == pytest.approx(gate)


def test_a_coupling_capacitor_counts_on_both_nets():
    _, capacitors = budget.flatten(*budget.parse(["xm a b 0 0 top\n.subckt top a b c d\ncc a b 2f\n"
                                                  "xn a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0 as=0 pd=1 ps=1\n"
                                                  ".ends\n"]))
    assert capacitors == [("a", "b", pytest.approx(2e-15))]
    devices, _ = budget.flatten(*budget.parse(["xm a b 0 0 top\n.subckt top a b c d\ncc a b 2f\n"
                                               "xn a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0 as=0 pd=1 ps=1\n"
                                               ".ends\n"]))
    table = budget.net_capacitance(devices, capacitors)
    assert table["a"]["wire"] == pytest.approx(2e-15)
    assert table["b"]["wire"] == pytest.approx(2e-15)
    assert table["b"]["gate"] == pytest.approx(NFET["gate_area"] + NFET["gate_overlap"])


def test_an_nfet_unit_with_its_channel_high_counts_at_its_off_value():
    text = ("xm di trim vdd 0 amp\n.subckt amp di trim vdd vss\n"
            "xon trim di trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0\n"
            "xoff vdd di vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0\n.ends\n")
    devices, capacitors = budget.flatten(*budget.parse([text]))
    on = NFET["gate_area"] * 0.42 * 0.15 + NFET["gate_overlap"] * 0.42
    off = NFET["off_area"] * 0.42 * 0.15 + NFET["off_overlap"] * 0.42
    low = budget.net_capacitance(devices, capacitors, lambda net: budget.rail_level(net) if net != "trim" else False)
    high = budget.net_capacitance(devices, capacitors, lambda net: budget.rail_level(net) if net != "trim" else True)
    assert low["di"]["gate"] == pytest.approx(on + off)
    assert high["di"]["gate"] == pytest.approx(2 * off)
    assert 0.4 < off / on < 0.8
    with pytest.raises(budget.BudgetError, match="no level for trim"):
        budget.net_capacitance(devices, capacitors, budget.rail_level)


def test_a_device_without_junction_sizes_fails():
    with pytest.raises(budget.BudgetError, match="has no ad"):
        budget.flatten(*budget.parse(["xn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"]))


def test_an_undefined_subcircuit_and_a_port_mismatch_fail():
    with pytest.raises(budget.BudgetError, match="which no netlist defines"):
        budget.flatten(*budget.parse(["xm a b missing\n"]))
    with pytest.raises(budget.BudgetError, match="gives 1 nets"):
        budget.flatten(*budget.parse([INVERTER.replace("xm in out vdd 0 pair", "xm in pair")]))


def test_numbers_take_spice_suffixes():
    assert budget.number("3.5f") == pytest.approx(3.5e-15)
    assert budget.number("1.2e-16") == pytest.approx(1.2e-16)
    assert budget.number("2meg") == pytest.approx(2e6)
    with pytest.raises(budget.BudgetError):
        budget.number("{w}")


@pytest.mark.parametrize("net, part", [
    ("xm.xcontrol.xfa0.m", "clock"), ("xm.xcontrol.tb", "clock"), ("xm.ra3b", "clock"),
    ("xm.xcontrol.csb2", "phases"), ("xm.cs1", "phases"), ("xm.sae", "phases"), ("xm.wlb12", "phases"),
    ("xm.xarray.xr15c15.lwl", "phases"), ("xm.xrowdec.lo2", "phases"),
    ("xm.rdc3", "phases"), ("xm.pre_b2", "phases"), ("xm.sel_b1", "phases"), ("xm.xcontrol.window", "phases"),
    ("xm.xcontrol.sael", "phases"), ("xm.xcontrol.xsan.n1", "phases"), ("xm.xcontrol.xrg2.l", "phases"),
    ("xm.xs3.sel_b3", "gating"), ("xm.xs0.release_b1", "gating"), ("xm.xs2.rdc_b0", "gating"),
    ("xm.xs1.xh2_hold_g", "gating"), ("xm.vc15", "gating"), ("xm.xarray.xr3c4.qb", "gating"),
    ("xm.bl15", "bitlines"), ("xm.blb0", "bitlines"), ("xm.xs3.dl", "bitlines"),
    ("xm.xs3.xsa_di", "amplifiers"), ("xm.xs0.xsa.dib", "amplifiers"), ("xm.xs2.xsa_tail", "amplifiers"),
    ("xm.xs3.xsa_q", "output"), ("dout2", "output"), ("xm.xs1.xw_one_b", "write"),
])
def test_parts_name_the_nets_of_both_slices(net, part):
    assert budget.part_of(net) == part


def test_a_net_that_no_part_names_stops_the_budget():
    with pytest.raises(budget.BudgetError, match="xm.xs3.xsa_bank_a"):
        budget.part_of("xm.xs3.xsa_bank_a")
    assert budget.unnamed(["xm.sae", "xm.xs3.a_12_34#", "xm.bl3"]) == ["xm.xs3.a_12_34#"]


def test_rails_and_bench_nets_do_not_switch():
    assert not budget.is_switching_net("vdd")
    assert not budget.is_switching_net("0")
    assert not budget.is_switching_net("clk")
    assert budget.is_switching_net("xm.sae")
    assert budget.is_switching_net("dout3")


def test_legs_ignore_ripple_and_count_full_swings():
    time = np.linspace(0, 10e-9, 2001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), VDD, 0.0) + 0.005 * np.sin(time * 2e10)
    rises, falls = budget.legs(time, pulse, 0, 10e-9, budget.DEAD_BAND)
    assert len(rises) == 1 and len(falls) == 1
    assert rises[0] == pytest.approx(VDD, abs=0.02)
    quiet = 0.005 * np.sin(time * 2e10)
    rises, _ = budget.legs(time, quiet, 0, 10e-9, budget.DEAD_BAND)
    assert sum(rises) < 0.02
    with pytest.raises(WaveformError):
        budget.legs(time, pulse, 20e-9, 30e-9, budget.DEAD_BAND)


def waves_for(nets, windows, shapes):
    time = np.linspace(0, windows[-1][1], 20001)
    waves = {}
    for net in nets:
        value = np.zeros_like(time)
        for start, stop in windows:
            value += shapes[net](time - start) * ((time >= start) & (time < stop))
        waves[net] = (time, value)
    return time, waves


def test_energy_is_capacitance_times_supply_times_rise():
    windows = [(0.0, 10e-9), (10e-9, 20e-9)]
    shapes = {"xm.sae": lambda t: np.where((t > 2e-9) & (t < 4e-9), VDD, 0.0),
              "xm.bl3": lambda t: np.where((t > 1e-9) & (t < 3e-9), VDD - 0.2, VDD),
              "xm.xs3.xsa_q": lambda t: np.where((t > 3e-9) & (t < 5e-9), VDD, 0.0) + np.where(
                  (t > 6e-9) & (t < 8e-9), VDD, 0.0)}
    _, waves = waves_for(shapes, windows, shapes)
    capacitance = {"xm.sae": {"wire": 100e-15, "gate": 0.0, "junction": 0.0},
                   "xm.bl3": {"wire": 20e-15, "gate": 5e-15, "junction": 0.0},
                   "xm.xs3.xsa_q": {"wire": 1e-15, "gate": 1e-15, "junction": 0.0}}
    rows = {row.net: row for row in budget.net_energies(capacitance, waves, windows, VDD)}
    assert rows["xm.sae"].energy == pytest.approx(100e-15 * VDD * VDD, rel=0.01)
    assert rows["xm.sae"].toggles == pytest.approx(1)
    # the bitline starts each window high, falls by 0.2 V and is restored: 0.2 V of rise a read
    assert rows["xm.bl3"].energy == pytest.approx(25e-15 * VDD * 0.2, rel=0.02)
    assert rows["xm.bl3"].toggles == 0
    assert rows["xm.xs3.xsa_q"].toggles == pytest.approx(2)
    assert rows["xm.xs3.xsa_q"].energy == pytest.approx(2e-15 * VDD * 2 * VDD, rel=0.01)
    totals = budget.by_part(list(rows.values()))
    assert totals["phases"] == pytest.approx(rows["xm.sae"].energy)
    assert sum(totals.values()) == pytest.approx(sum(row.energy for row in rows.values()))


def test_a_net_without_a_saved_voltage_fails():
    windows = [(0.0, 10e-9)]
    _, waves = waves_for(["xm.sae"], windows, {"xm.sae": lambda t: 0 * t})
    capacitance = {"xm.sae": {"wire": 1e-15, "gate": 0, "junction": 0},
                   "xm.cs0": {"wire": 1e-15, "gate": 0, "junction": 0}}
    with pytest.raises(budget.BudgetError, match="no saved voltage of xm.cs0"):
        budget.net_energies(capacitance, waves, windows, VDD)


def raw_text(names, rows):
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    return lines


def test_rawfile_binary_and_ascii_give_the_same_waves(tmp_path):
    names = ["time", "v(xm.sae)", "v(dout0)"]
    rows = np.array([[0.0, 0.0, 1.8], [1e-9, 0.9, 1.7], [2e-9, 1.8, 0.1]])
    binary = tmp_path / "nodes.raw"
    binary.write_bytes(("\n".join(raw_text(names, rows) + ["Binary:"]) + "\n").encode() + rows.astype("<f8").tobytes())
    ascii_lines = raw_text(names, rows) + ["Values:"]
    for index, row in enumerate(rows):
        ascii_lines.append(f" {index}\t{row[0]:.6e}")
        ascii_lines += [f"\t{value:.6e}" for value in row[1:]]
    text = tmp_path / "nodes.txt"
    text.write_text("\n".join(ascii_lines) + "\n")
    for path in (binary, text):
        waves = budget.load_raw(path)
        assert sorted(waves) == ["dout0", "xm.sae"]
        assert waves["xm.sae"][1] == pytest.approx([0.0, 0.9, 1.8])
        assert waves["dout0"][0] == pytest.approx([0.0, 1e-9, 2e-9])


def test_a_short_rawfile_fails(tmp_path):
    names = ["time", "v(xm.sae)"]
    rows = np.array([[0.0, 0.0], [1e-9, 0.9]])
    path = tmp_path / "nodes.raw"
    path.write_bytes(("\n".join(raw_text(names, rows) + ["Binary:"]) + "\n").encode() + rows[:1].astype("<f8").tobytes())
    with pytest.raises(WaveformError, match="fewer than"):
        budget.load_raw(path)
    with pytest.raises(WaveformError, match="cannot read"):
        budget.load_raw(tmp_path / "absent.raw")


SLICE = """.subckt lovage_slice bl0 blb0 dl dlb pre_b0 sel_b0 sae trim0 dout vdd vss
X0 bl0 pre_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.13 pd=2.28 ps=1.14
X1 trim0 xsa_dib trim0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X2 vdd xsa_di vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X3 xsa_q xsa_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
X4 sel0 sel_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
X5 xsa_di dl xsa_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=1.45 as=2.9 pd=5.29 ps=10.58
C0 sae vdd 1.5f
C1 dl vss 2f
.ends
"""


def test_slice_split_moves_each_device_to_its_class_supply():
    text, counts = breakdown.split_slice(SLICE)
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}
    assert "vdd_precharge_mux" in lines["X0"] and " vdd " not in lines["X0"] + " "
    assert "vdd_trim_bank" in lines["X2"]
    assert "vdd_output_latch" in lines["X3"]
    assert "vdd_column_gating" in lines["X4"]
    assert "vdd_phase_wire" in lines["C0"]
    assert lines["X1"].split()[1:5] == ["trim0", "xsa_dib", "trim0", "vss"]
    assert lines["C1"].split()[1:3] == ["dl", "vss"]
    assert counts["precharge_mux"] == 1 and counts["trim_bank"] == 1 and counts["output_latch"] == 1
    assert sum(counts.values()) == 5


def test_slice_split_fails_without_the_slice():
    with pytest.raises(breakdown.BreakdownError, match="no subcircuit lovage_slice"):
        breakdown.split_slice(SLICE.replace("lovage_slice", "other"))


def test_parts_add_up_to_the_clipped_total():
    time = np.linspace(0, 200e-9, 40001)
    # a part that draws 1 mA for 1 ns in every cycle, and one that returns 0.2 mA for 1 ns
    drawn = -1e-3 * ((time % 10e-9) < 1e-9)
    returned = 0.2e-3 * (((time % 10e-9) > 5e-9) & ((time % 10e-9) < 6e-9))
    waves = {"vdd": (time, np.full_like(time, VDD)), "vddc": (time, np.full_like(time, 1.5)),
             "i_vdd": (time, np.zeros_like(time)), "i_vddc": (time, np.zeros_like(time))}
    from lovage import patterns
    figures = breakdown.report(waves, {"control": (time, drawn), "headers": (time, returned)},
                               patterns.energy_sequence())
    assert figures["part_control_pj"] == pytest.approx(1e-12 * VDD * 1e12, rel=0.01)
    assert figures["part_headers_pj"] == pytest.approx(-0.2e-12 * VDD * 1e12, rel=0.01)
    # the energy bench credits no returned charge, so the credit it refuses is a part of its own
    assert figures["part_returned_vdd_pj"] == pytest.approx(0.2e-12 * VDD * 1e12, rel=0.01)
    assert figures["parts_sum_pj"] == pytest.approx(figures["pj_per_read"], rel=1e-6)
    assert figures["pj_per_read"] == pytest.approx(VDD, rel=0.01)


def test_breakdown_deck_saves_from_before_the_first_read_and_writes_the_nodes(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice"}
    text = breakdown.deck(env, "slice_split.spice", ["xm.sae", "dout0"], with_bitcell=False)
    lines = text.splitlines()
    tran = next(line for line in lines if line.startswith(".tran "))
    assert tran.split()[3] == "45n"
    assert ".save v(xm.sae) v(dout0)" in lines
    assert lines.index("write nodes.raw") < lines.index("quit")
    assert ".include macro_split.spice" in text
    assert "spice/bitcell.spice" in text
    assert "spice/bitcell.spice" not in breakdown.deck(env, "slice_split.spice", ["xm.sae"], with_bitcell=True)
    assert all(f"vsupply_{part} vdd_{part} 0 {{vdd}}" in lines for part in breakdown.PARTS)
