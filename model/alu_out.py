# ALU output reference model

ADD = 0
ADDC = 1
DA = 2
ADD16 = 3

OPERATIONS = {"ADD": ADD, "ADDC": ADDC, "DA": DA, "ADD16": ADD16}


def _byte(value, name):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 0xFF:
        raise ValueError(f"{name} = {value!r} is not a byte")
    return value


def _bit(value, name):
    if value not in (0, 1) or isinstance(value, float):
        raise ValueError(f"{name} = {value!r} is not a bit")
    return int(value)


def add(a, b, carry=0):
    """ADD and ADDC: the sum and the CY, AC and OV flags."""
    a = _byte(a, "a")
    b = _byte(b, "b")
    carry = _bit(carry, "carry")

    # carry out of bit 3, bit 6 and bit 7
    low = (a & 0x0F) + (b & 0x0F) + carry
    seven = (a & 0x7F) + (b & 0x7F) + carry
    total = a + b + carry

    cy = total >> 8
    ac = low >> 4
    ov = cy ^ (seven >> 7)
    return total & 0xFF, cy, ac, ov


def add16(word, byte):
    """The 16+8 add: the low byte adds, and the high byte takes its carry."""
    if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word <= 0xFFFF:
        raise ValueError(f"word = {word!r} is not 16 bits")
    byte = _byte(byte, "byte")

    low, carry, _, _ = add(word & 0xFF, byte)
    high = ((word >> 8) + carry) & 0xFF
    return high << 8 | low


def decimal_adjust(a, ac, cy):
    """DA A: the adjusted accumulator and CY."""
    a = _byte(a, "a")
    ac = _bit(ac, "ac")
    cy = _bit(cy, "cy")

    # correct the low digit; a carry out of bit 7 sets CY and never clears it
    if (a & 0x0F) > 9 or ac:
        a += 0x06
        if a > 0xFF:
            cy = 1
        a &= 0xFF

    # correct the high digit, as it stands after the low correction
    if (a >> 4) > 9 or cy:
        a += 0x60
        if a > 0xFF:
            cy = 1
        a &= 0xFF
    return a, cy


def alu_out(op, a, b, h, cy_in, ac_in, hi):
    """The block's outputs (bus, cy, ac, ov); None where a flag is not defined.

    ADD ignores cy_in.  DA A adjusts a, and its AC and OV outputs are not
    defined.  The 16+8 add adds a to the word {h, b}, puts the low byte on
    the bus while hi is 0 and the high byte while hi is 1, and defines no
    flag.
    """
    if op not in (ADD, ADDC, DA, ADD16):
        raise ValueError(f"op = {op!r} is no operation")
    a = _byte(a, "a")
    b = _byte(b, "b")
    h = _byte(h, "h")
    cy_in = _bit(cy_in, "cy_in")
    ac_in = _bit(ac_in, "ac_in")
    hi = _bit(hi, "hi")

    if op == ADD:
        return add(a, b)
    if op == ADDC:
        return add(a, b, cy_in)
    if op == DA:
        result, cy = decimal_adjust(a, ac_in, cy_in)
        return result, cy, None, None
    word = add16(h << 8 | b, a)
    return (word >> 8 if hi else word & 0xFF), None, None, None
