# Reference model alone

import random

import pytest

import alu_out as model
import cases

NAMED = cases.read_named()


@pytest.mark.parametrize("name, inputs, expected", NAMED, ids=[case[0] for case in NAMED])
def test_named_case(name, inputs, expected):
    assert cases.matches(expected, model.alu_out(*inputs))


def test_add_flags_against_signed_and_unsigned_sums():
    for a in range(256):
        for b in range(256):
            for carry in (0, 1):
                signed = (a - 256 * (a >> 7)) + (b - 256 * (b >> 7)) + carry
                result, cy, ac, ov = model.add(a, b, carry)
                assert result == (a + b + carry) & 0xFF
                assert cy == int(a + b + carry > 0xFF)
                assert ac == int((a & 0xF) + (b & 0xF) + carry > 0xF)
                assert ov == int(not -128 <= signed <= 127)


def _bcd(number):
    return (number // 10) << 4 | number % 10


def test_add_then_decimal_adjust_gives_the_decimal_sum():
    for x in range(100):
        for y in range(100):
            for carry in (0, 1):
                result, cy, ac, _ = model.add(_bcd(x), _bcd(y), carry)
                adjusted, cy = model.decimal_adjust(result, ac, cy)
                total = x + y + carry
                assert (adjusted, cy) == (_bcd(total % 100), int(total >= 100)), (x, y, carry)


def test_decimal_adjust_keeps_cy():
    for a in range(256):
        for ac in (0, 1):
            assert model.decimal_adjust(a, ac, 1)[1] == 1


def test_add16_against_a_sixteen_bit_sum():
    draw = random.Random(cases.SEED)
    for _ in range(20000):
        word, byte = draw.randrange(0x10000), draw.randrange(0x100)
        assert model.add16(word, byte) == (word + byte) & 0xFFFF
    for h in range(256):
        assert model.add16(h << 8 | 0xFF, 1) == ((h + 1) & 0xFF) << 8
        assert model.add16(h << 8 | 0xFE, 1) == h << 8 | 0xFF


def test_block_outputs_follow_the_operations():
    assert model.alu_out(model.ADD, 0x01, 0x01, 0x00, 1, 0, 0) == (0x02, 0, 0, 0)
    assert model.alu_out(model.ADDC, 0x01, 0x01, 0x00, 1, 0, 0) == (0x03, 0, 0, 0)
    assert model.alu_out(model.DA, 0x9A, 0x00, 0x00, 0, 0, 0) == (0x00, 1, None, None)
    assert model.alu_out(model.ADD16, 0x20, 0xF0, 0x12, 0, 0, 0) == (0x10, None, None, None)
    assert model.alu_out(model.ADD16, 0x20, 0xF0, 0x12, 0, 0, 1) == (0x13, None, None, None)


@pytest.mark.parametrize("call", [
    lambda: model.add(256, 0),
    lambda: model.add(-1, 0),
    lambda: model.add(0, 0, 2),
    lambda: model.add("1", 0),
    lambda: model.add(0, 0, 0.5),
    lambda: model.add16(0x10000, 0),
    lambda: model.decimal_adjust(0, 2, 0),
    lambda: model.alu_out(4, 0, 0, 0, 0, 0, 0),
    lambda: model.alu_out(model.ADD, 0, 0, 0, 0, 0, 2),
], ids=["byte_over", "byte_negative", "carry_two", "byte_text", "carry_half",
        "word_over", "ac_two", "op_unknown", "hi_two"])
def test_refuses_inputs_out_of_range(call):
    with pytest.raises(ValueError):
        call()
