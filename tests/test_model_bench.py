import os

import pytest

from measure import model_bench
from measure.waveforms import MeasureError


def test_agreement_worst_in_both_orders():
    assert model_bench.agreement([10, 20], [12, 21]) == 2
    assert model_bench.agreement([20, 10], [21, 12]) == 2
    with pytest.raises(MeasureError):
        model_bench.agreement([1, 2], [1])


class Finished:
    def __init__(self, code):
        self.returncode = code

    def wait(self):
        return self.returncode


def transistor_run(tmp_path, text, code=0):
    folder = tmp_path / "transistors"
    folder.mkdir()
    (folder / "run.out").write_text(text)
    log = open(os.path.join(folder, "unused.log"), "w")
    return model_bench.transistor_figures(Finished(code), log, str(folder))


def test_transistor_codes_and_power(tmp_path):
    text = "".join(f"code{index} = {index * 100}\n" for index in range(1, 9)) + "power_uw = 141.2\n"
    codes, power = transistor_run(tmp_path, text)
    assert codes == [index * 100 for index in range(1, 9)]
    assert power == pytest.approx(141.2)


def test_missing_code_fails(tmp_path):
    text = "".join(f"code{index} = 5\n" for index in range(1, 8)) + "power_uw = 141.2\n"
    with pytest.raises(MeasureError):
        transistor_run(tmp_path, text)


def test_garbled_or_failed_run_fails(tmp_path):
    text = "".join(f"code{index} = five\n" for index in range(1, 9)) + "power_uw = 141.2\n"
    with pytest.raises(MeasureError):
        transistor_run(tmp_path, text)


def test_failed_run_fails(tmp_path):
    text = "".join(f"code{index} = 5\n" for index in range(1, 9)) + "power_uw = 141.2\n"
    with pytest.raises(MeasureError):
        transistor_run(tmp_path, text, code=1)


def test_case_inputs_are_code_centres():
    expected, inputs = model_bench.case_inputs(1.0)
    assert len(expected) == len(inputs) == 8
    for code, value in zip(expected, inputs):
        assert value == pytest.approx((code - 511.5) / 512)
