"""Test patterns of the macro: the word written at each address, and the cycle sequence."""

from dataclasses import dataclass

WORDS = 64
ROWS = 16
COLUMNS = 16
BITS = 4


def checkerboard(address):
    # bit b of word (row r, column c) sits in physical column 4b + c, so (r + c) parity is a physical checkerboard
    row, column = address >> 2, address & 3
    return 0xF if (row + column) & 1 else 0x0


def inverse(address):
    return checkerboard(address) ^ 0xF


def address_data(address):
    # the upper address bits are folded in so that words aliased by a fault in either predecoder differ
    high = (address >> 4) & 3
    return (address & 0xF) ^ (high << 2 | high)


PATTERNS = {"checkerboard": checkerboard, "inverse": inverse, "address": address_data}


def data_of(pattern):
    if pattern not in PATTERNS:
        raise ValueError(f"unknown pattern {pattern!r}; known: {', '.join(sorted(PATTERNS))}")
    return [PATTERNS[pattern](address) for address in range(WORDS)]


def cell_location(address, bit):
    """Row and physical column of one bit of one word."""
    return address >> 2, BITS * bit + (address & 3)


def cell_contents(words):
    """Physical array contents (row, column) -> bit for a list of 64 words."""
    contents = {}
    for address, word in enumerate(words):
        for bit in range(BITS):
            contents[cell_location(address, bit)] = (word >> bit) & 1
    return contents


@dataclass
class Cycle:
    ce: int = 0
    we: int = 0
    cal: int = 0
    address: int = 0
    data: int = 0
    expect: int | None = None


def write_then_read(words):
    """Write every word in address order, then read every word back."""
    cycles = [Cycle(ce=1, we=1, address=address, data=word) for address, word in enumerate(words)]
    cycles += [Cycle(ce=1, we=0, address=address, expect=word) for address, word in enumerate(words)]
    return cycles


def access_sequence():
    """Far row and column, both data values, so that each read moves dout."""
    far = WORDS - 1
    near = 0
    return [
        Cycle(ce=1, we=1, address=far, data=0xF),
        Cycle(ce=1, we=1, address=near, data=0x0),
        Cycle(ce=1, we=0, address=far, expect=0xF),
        Cycle(ce=1, we=0, address=near, expect=0x0),
        Cycle(ce=1, we=1, address=far, data=0x0),
        Cycle(ce=1, we=1, address=near, data=0xF),
        Cycle(ce=1, we=0, address=near, expect=0xF),
        Cycle(ce=1, we=0, address=far, expect=0x0),
    ]


ENERGY_IDLE = 2


def energy_sequence():
    """Eight reads over every column and both data values, after writing them, then idle cycles."""
    addresses = [0x3C, 0x3D, 0x3E, 0x3F, 0x3C, 0x3D, 0x3E, 0x3F]
    values = [0xF, 0x0, 0xF, 0x0]
    cycles = [Cycle(ce=1, we=1, address=addresses[k], data=values[k]) for k in range(4)]
    reads = []
    for k, address in enumerate(addresses):
        reads.append(Cycle(ce=1, we=0, address=address, expect=values[k % 4]))
    # a second pass reads the complement, written in between, so each column returns both values
    cycles += reads[:4]
    cycles += [Cycle(ce=1, we=1, address=addresses[k], data=values[k] ^ 0xF) for k in range(4)]
    cycles += [Cycle(ce=1, we=0, address=addresses[k], expect=values[k] ^ 0xF) for k in range(4)]
    # the clock keeps running with ce low, so the energy of a cycle that does nothing can be read
    cycles += [Cycle() for _ in range(ENERGY_IDLE)]
    return cycles
