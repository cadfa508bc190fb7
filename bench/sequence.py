# ============================================================================
# sequence.py  seeded random cycles for the whole macro
# ============================================================================
"""A seeded random sequence of reads, writes and idle cycles, with every read's expected word."""

import random

from stimulus import BITS, ROWS, Cycle, stored_words

BENCH_SEED = 2718
BENCH_LENGTH = 48
SHORTEST = 48
PAUSES_NS = (100, 150, 200)
WEIGHTS = {"read": 5, "write": 4, "idle": 2}

# Every row starts at a different word, 0000 through FFFF, so a read of the wrong row shows.
START = {row: row * 0x1111 for row in range(ROWS)}


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"the {name} must be an int, not {value!r}")
    if value < least:
        raise ValueError(f"the {name} must be {least} or more, not {value}")


def sequence(seed, length):
    """`length` cycles from `seed`. Among them, always: a write and a read of the same row
    back to back, reads of two different rows back to back, an idle cycle, a read after a
    clock pause of 100 ns or more, and a write and a read of every row. Each read carries
    the word its row holds then, from START and the writes before it."""
    _whole(seed, "seed", 0)
    _whole(length, "length", SHORTEST)
    draw = random.Random(seed)
    row = lambda: draw.randrange(ROWS)
    word = lambda: draw.randrange(1 << BITS)

    # built-in cases
    written = row()
    first, second = draw.sample(range(ROWS), 2)
    blocks = [
        [Cycle("write", written, word()), Cycle("read", written)],
        [Cycle("read", first), Cycle("read", second)],
        [Cycle("idle", row())],
    ]
    paused = Cycle("read", row(), pause_ns=draw.choice(PAUSES_NS))

    # every row written and read
    writes = {cycle.address for block in blocks for cycle in block if cycle.kind == "write"}
    reads = {cycle.address for block in blocks for cycle in block if cycle.kind == "read"} | {paused.address}
    blocks += [[Cycle("write", address, word())] for address in range(ROWS) if address not in writes]
    blocks += [[Cycle("read", address)] for address in range(ROWS) if address not in reads]

    # random rest
    used = sum(len(block) for block in blocks) + 1
    for kind in draw.choices(list(WEIGHTS), weights=list(WEIGHTS.values()), k=length - used):
        blocks.append([Cycle(kind, row(), word() if kind == "write" else 0)])

    # The pause never comes first, where it would only delay the start.
    draw.shuffle(blocks)
    blocks.insert(draw.randrange(1, len(blocks) + 1), [paused])
    cycles = [cycle for block in blocks for cycle in block]

    for number, cycle in enumerate(cycles):
        if cycle.kind == "read":
            cycle.expect = stored_words(START, cycles[:number])[cycle.address]
    return cycles
