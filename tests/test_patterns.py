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
