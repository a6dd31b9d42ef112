"""Logic bench tests without a simulator."""

import pytest

from sapflat import logic_tb, register_stimulus
from sapflat.icarus import LogicError
from sapflat.logic_tb import CHECKPOINTS, TEMPERATURES, check, wrong_codes, word


def linear_model(code, temperature):
    slope, cold, hot = code
    return 1.2 + 1e-3 * slope + 0.7e-3 * cold * (temperature < 0) + 0.5e-3 * hot * (temperature > 60)


def expected_table(model=linear_model):
    codes = {code for _, _, expected in CHECKPOINTS for code in [expected] + wrong_codes(expected)}
    return {(temperature, code): model(code, temperature)
            for temperature in TEMPERATURES.values() for code in codes}


def measured_table(codes_seen, model=linear_model):
    return {(temperature, name): model(codes_seen[name], temperature)
            for temperature in TEMPERATURES.values() for name, _, _ in CHECKPOINTS}


def test_register_as_it_is_passes():
    seen = {name: code for name, _, code in CHECKPOINTS}
    assert check(measured_table(seen), expected_table()) == 0


def test_late_latch_fails():
    seen = {name: code for name, _, code in CHECKPOINTS}
    seen["first_loaded"] = logic_tb.RESET
    seen["second_loaded"] = logic_tb.FIRST
    assert check(measured_table(seen), expected_table()) == 2 * len(TEMPERATURES)


def test_exchanged_segments_fail():
    seen = {name: code for name, _, code in CHECKPOINTS}
    seen["first_loaded"] = (3, 9, 12)
    assert check(measured_table(seen), expected_table()) >= 2


def test_insensitive_model_fails():
    flat = expected_table(lambda code, temperature: 1.2)
    seen = {name: code for name, _, code in CHECKPOINTS}
    assert check(measured_table(seen, lambda code, temperature: 1.2), flat) > 0


def test_wrong_codes():
    assert word((5, 5, 7)) == 0x557
    candidates = wrong_codes((3, 12, 9))
    assert (3, 9, 12) in candidates
    assert (12, 3, 9) in candidates
    assert (3, 12, 9) not in candidates
    assert (5, 5, 6) in candidates


def test_printed_values():
    text = "reset               =  1.205577e+00 from=  2.5e-06 to=  3e-06\nv(vref_557) = 1.2055\n"
    values = logic_tb.printed_values(text, ["reset", "v(vref_557)"])
    assert values["reset"] == pytest.approx(1.205577)
    with pytest.raises(LogicError, match="0 values of first_loaded"):
        logic_tb.printed_values(text, ["first_loaded"])
    with pytest.raises(LogicError, match="2 values of reset"):
        logic_tb.printed_values(text + text, ["reset"])


def test_shift_is_msb_first():
    bits = [str(bit) for bit in logic_tb.word_bits(0x3C9)]
    clock, data = register_stimulus.shift_points([(4e-6, bits)], 1e-6)
    rises = [time for (time, value), (_, before) in zip(clock[1:], clock) if value != "0" and before == "0"]
    assert len(rises) == 12
    levels = [next(value for time, value in reversed(data) if time <= rise) for rise in rises]
    assert "".join(levels) == f"{0x3C9:012b}"


def test_run_bench_stimulus_is_current():
    generated = "\n".join(register_stimulus.run_bench_lines()) + "\n"
    assert (register_stimulus.ROOT / "benches" / "shift_load.spice").read_text() == generated
