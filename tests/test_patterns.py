import pytest

from lovage import patterns


def test_checkerboard_is_physical():
    contents = patterns.cell_contents(patterns.data_of("checkerboard"))
    assert len(contents) == 256
    for (row, column), bit in contents.items():
        if column + 1 < 16:
            assert contents[(row, column + 1)] != bit
        if row + 1 < 16:
            assert contents[(row + 1, column)] != bit


def test_inverse_is_the_complement():
    assert all(a ^ b == 0xF for a, b in zip(patterns.data_of("checkerboard"), patterns.data_of("inverse")))


def aliased(address, swap):
    # a predecoder fault that feeds one address bit in place of another
    source, target = swap
    bit = (address >> source) & 1
    return (address & ~(1 << target)) | (bit << target)


@pytest.mark.parametrize("swap", [(4, 5), (5, 4), (2, 3), (3, 2)])
def test_address_data_differs_between_words_that_a_predecoder_fault_aliases(swap):
    words = patterns.data_of("address")
    for address in range(64):
        other = aliased(address, swap)
        if other != address:
            assert words[address] != words[other]


def test_unknown_pattern_fails():
    with pytest.raises(ValueError, match="unknown pattern"):
        patterns.data_of("stripes")


def test_write_then_read_order():
    cycles = patterns.write_then_read(list(range(64)))
    assert [c.we for c in cycles[:64]] == [1] * 64
    assert [c.expect for c in cycles[64:]] == list(range(64))


def test_energy_sequence_ends_with_idle_cycles_after_the_reads():
    cycles = patterns.energy_sequence()
    reads = [index for index, cycle in enumerate(cycles) if cycle.expect is not None]
    idle = [index for index, cycle in enumerate(cycles) if cycle.ce == 0]
    assert len(reads) == 8
    assert len(idle) == patterns.ENERGY_IDLE >= 1
    assert min(idle) > max(reads)
    assert all(cycles[index].we == 0 and cycles[index].cal == 0 for index in idle)


def test_latch_nodes_follow_the_flat_slice(monkeypatch):
    from lovage import benchgen
    monkeypatch.setattr(benchgen, "SLICE_FLAT", False)
    assert benchgen.latch_node(2, "q") == "xm.xs2.xsa.q"
    assert benchgen.cell_node(3, 14, "qb") == "xm.xarray.xr3c14.qb"
    monkeypatch.setattr(benchgen, "SLICE_FLAT", True)
    assert benchgen.latch_node(2, "q") == "xm.xs2.xsa_q"
    assert benchgen.cell_node(3, 14, "qb") == "xm.xarray.xr3c14.qb"
    assert "v(xm.xs0.xsa_qb)" in benchgen.state_include()


def test_supply_decks_measure_every_cell_and_output_latch():
    from lovage import benchgen
    for text in (benchgen.energy_deck(), benchgen.leakage_deck()):
        measures = [line.split()[2] for line in text.splitlines() if line.startswith(".meas tran")]
        assert len([name for name in measures if name.startswith("cellq_")]) == 256
        assert len([name for name in measures if name.startswith("cellqb_")]) == 256
        assert sorted(name for name in measures if name.startswith("saq")) == sorted(
            [f"saq_{bit}" for bit in range(4)] + [f"saqb_{bit}" for bit in range(4)])
