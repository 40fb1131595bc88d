# ALU output block: test cases

import random
from pathlib import Path

import alu_out as model

ROOT = Path(__file__).resolve().parents[2]
NAMED = ROOT / "tests" / "cases" / "model" / "named_cases.txt"

SEED = 8051
ADD_CASES = 4096
ADD16_CASES = 20000


class CaseError(Exception):
    pass


def read_named(path=NAMED):
    """Named cases as (name, inputs, expected), inputs (op, a, b, h, cy_in, ac_in, hi)."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case file")
    cases = []
    names = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 12:
            raise CaseError(f"{where}: {len(fields)} fields where a case has 12")
        name, op, a, b, h, cy_in, ac_in, hi, bus, cy, ac, ov = fields
        if name in names:
            raise CaseError(f"{where}: case {name} is named twice")
        names.add(name)
        if op not in model.OPERATIONS:
            raise CaseError(f"{where}: unknown operation {op}")
        inputs = [model.OPERATIONS[op]]
        for value in (a, b, h):
            inputs.append(_hex_byte(value, where))
        for value in (cy_in, ac_in, hi):
            if value not in ("0", "1"):
                raise CaseError(f"{where}: input bit {value} is neither 0 nor 1")
            inputs.append(int(value))
        expected = [_hex_byte(bus, where)]
        for value in (cy, ac, ov):
            if value not in ("0", "1", "-"):
                raise CaseError(f"{where}: flag {value} is neither 0, 1 nor -")
            expected.append(None if value == "-" else int(value))
        cases.append((name, tuple(inputs), tuple(expected)))
    if not cases:
        raise CaseError(f"{path}: no case")
    return cases


def _hex_byte(value, where):
    if len(value) != 2 or any(digit not in "0123456789abcdefABCDEF" for digit in value):
        raise CaseError(f"{where}: {value} is not a byte in hex")
    return int(value, 16)


def matches(expected, got):
    """True when every defined output of expected equals got."""
    return all(want is None or want == have for want, have in zip(expected, got))


def addc_exhaustive(seed=SEED):
    """Every a, b and carry of ADDC, with the unused inputs drawn at random."""
    draw = random.Random(seed)
    for a in range(256):
        for b in range(256):
            for carry in (0, 1):
                yield (model.ADDC, a, b, draw.randrange(256), carry, draw.randrange(2), draw.randrange(2))


def add_seeded(count=ADD_CASES, seed=SEED):
    """ADD from a fixed seed, with the carry in that it must ignore."""
    draw = random.Random(seed + 1)
    for _ in range(count):
        yield (model.ADD, draw.randrange(256), draw.randrange(256), draw.randrange(256),
               draw.randrange(2), draw.randrange(2), draw.randrange(2))


def da_exhaustive(seed=SEED):
    """Every a, AC and CY of DA A."""
    draw = random.Random(seed + 2)
    for a in range(256):
        for ac in (0, 1):
            for cy in (0, 1):
                yield (model.DA, a, draw.randrange(256), draw.randrange(256), cy, ac, draw.randrange(2))


def add16_boundaries():
    """16+8 adds at each carry boundary, as (a, b, h).

    For every high byte, the low byte sums to 0xFF (no carry) and to 0x100
    (carry), so the increment ripples through every run of ones of h, up to
    0xFF wrapping to 0x00.  Then both low-byte extremes.
    """
    boundaries = []
    for h in range(256):
        boundaries.append((0xFF - (h ^ 0x5A), h ^ 0x5A, h))
        boundaries.append((0x100 - max(1, h ^ 0xA5), max(1, h ^ 0xA5), h))
    boundaries.append((0x00, 0x00, 0xFF))
    boundaries.append((0xFF, 0xFF, 0xFF))
    return boundaries


def add16_seeded(count=ADD16_CASES, seed=SEED):
    """The boundaries, then adds from a fixed seed up to count, as (a, b, h, cy_in, ac_in)."""
    draw = random.Random(seed + 3)
    cases = [(a, b, h, draw.randrange(2), draw.randrange(2)) for a, b, h in add16_boundaries()]
    if count < len(cases):
        raise CaseError(f"{count} 16+8 adds are fewer than the {len(cases)} boundaries")
    while len(cases) < count:
        cases.append((draw.randrange(256), draw.randrange(256), draw.randrange(256),
                      draw.randrange(2), draw.randrange(2)))
    return cases
