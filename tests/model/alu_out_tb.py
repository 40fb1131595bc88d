# ALU output block against the reference model

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

import alu_out as model
import cases

SHOWN = 10


def _read(handle):
    bits = str(handle.value)
    return int(bits, 2) if bits.strip("01") == "" else bits.lower()


async def run(dut, name, stimuli):
    """Apply each (op, a, b, h, cy_in, ac_in, hi), one a clock, and count the wrong."""
    inputs = (dut.op, dut.a, dut.b, dut.h, dut.cy_in, dut.ac_in, dut.hi)
    outputs = (dut.bus, dut.cy, dut.ac, dut.ov)

    # start this test's clock, and wait for its first falling edge
    Clock(dut.clk, 10, unit="ns").start(start_high=False)
    await FallingEdge(dut.clk)

    # drive after a falling edge; the rising edge loads the registers
    total = 0
    wrong = []
    for label, stimulus, expected in stimuli:
        for handle, value in zip(inputs, stimulus):
            handle.value = value
        await FallingEdge(dut.clk)
        got = tuple(_read(handle) for handle in outputs)
        total += 1
        if not cases.matches(expected, got):
            wrong.append((label, stimulus, got, expected))

    # report the count and the first of the wrong
    dut._log.info(f"{name}: {total - len(wrong)} of {total} cases right")
    for label, stimulus, got, expected in wrong[:SHOWN]:
        case = " ".join(part for part in (label, _show_inputs(stimulus)) if part)
        dut._log.error(f"{name}: {case} gave {_show(got)}, expected {_show(expected)}")
    if total == 0:
        raise AssertionError(f"{name}: no case was run")
    if wrong:
        raise AssertionError(f"{name}: {len(wrong)} of {total} cases wrong")


def _show_inputs(stimulus):
    op, a, b, h, cy_in, ac_in, hi = stimulus
    names = {value: key for key, value in model.OPERATIONS.items()}
    return f"{names[op]} a={a:02X} b={b:02X} h={h:02X} cy_in={cy_in} ac_in={ac_in} hi={hi}"


def _show(outputs):
    bus, *flags = outputs
    bus = f"{bus:02X}" if isinstance(bus, int) else bus
    return " ".join([f"bus={bus}"] + [f"{name}={'-' if flag is None else flag}"
                                      for name, flag in zip(("cy", "ac", "ov"), flags)])


def _against_model(stimuli):
    for stimulus in stimuli:
        yield "", stimulus, model.alu_out(*stimulus)


@cocotb.test()
async def named_cases(dut):
    """The named cases, against the case file and the model."""
    named = cases.read_named()
    missed = [name for name, stimulus, expected in named
              if not cases.matches(expected, model.alu_out(*stimulus))]
    if missed:
        raise AssertionError(f"the model fails {', '.join(missed)}")
    await run(dut, "named cases", named)


@cocotb.test()
async def addc_exhaustive(dut):
    """ADDC for every a, b and carry in."""
    await run(dut, "ADDC exhaustive", _against_model(cases.addc_exhaustive()))


@cocotb.test()
async def add_seeded(dut):
    """ADD from a fixed seed, with a carry in to ignore."""
    await run(dut, "ADD seeded", _against_model(cases.add_seeded()))


@cocotb.test()
async def da_exhaustive(dut):
    """DA A for every a, AC and CY."""
    await run(dut, "DA A exhaustive", _against_model(cases.da_exhaustive()))


@cocotb.test()
async def add16_seeded(dut):
    """The 16+8 add, its low byte and then its high byte, boundaries first."""
    def stimuli():
        for a, b, h, cy_in, ac_in in cases.add16_seeded():
            for hi in (0, 1):
                stimulus = (model.ADD16, a, b, h, cy_in, ac_in, hi)
                yield "", stimulus, model.alu_out(*stimulus)
    await run(dut, "16+8 add seeded", stimuli())
