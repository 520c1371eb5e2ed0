"""Operating-point check of the simulator log."""

import pytest

from surround.bench import FALLBACK, SimulationLogError, check_log, fallback_points

CLEAN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n"
FAILED = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
          f"Note: {FALLBACK}\nNote: Transient op finished successfully\n")


def test_clean_log_passes(tmp_path):
    print("a log with gmin stepping that completed")
    path = tmp_path / "run.log"
    path.write_text(CLEAN)
    check_log(path)


@pytest.mark.parametrize("text", [FAILED, CLEAN + FAILED, FAILED + CLEAN])
def test_fallback_is_refused(tmp_path, text):
    print("a log with a transient fallback, before or after a clean point")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(SimulationLogError, match="1 operating point"):
        check_log(path)


def test_two_fallbacks_are_counted(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(FAILED * 2)
    with pytest.raises(SimulationLogError, match="2 operating point"):
        check_log(path)


@pytest.mark.parametrize("text", [None, "", "\n  \n"])
def test_missing_or_empty_log_fails(tmp_path, text):
    print("a missing or empty log")
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationLogError):
        check_log(path)


def test_highest_pin_in_either_order():
    from types import SimpleNamespace
    from surround.bench import PIN_VOLTAGES, highest_pin
    print("highest pin voltage over two operating points, in both orders")
    low = SimpleNamespace(meters={name: 0.5 for name in PIN_VOLTAGES})
    high = SimpleNamespace(meters={**low.meters, "v(iph7)": 0.93})
    assert highest_pin([low, high]) == highest_pin([high, low]) == 0.93


def test_highest_pin_missing_or_nan_fails():
    from types import SimpleNamespace
    from surround.bench import PIN_VOLTAGES, highest_pin
    from surround.rawfile import RawFileError
    with pytest.raises(RawFileError):
        highest_pin([])
    with pytest.raises(RawFileError):
        highest_pin([SimpleNamespace(meters={name: float("nan") for name in PIN_VOLTAGES})])


# fallbacks point by point

POINT = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n"
FALLEN = ("Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"
          "Note: Transient op finished successfully\n\nNo. of Data Rows : 1\n")


@pytest.mark.parametrize("order, expected", [((POINT, FALLEN, POINT), {1}), ((FALLEN, POINT, FALLEN), {0, 2}),
                                             ((POINT, POINT, POINT), set())])
def test_fallback_points_found_in_order(tmp_path, order, expected):
    path = tmp_path / "run.log"
    path.write_text("Circuit: modes\n" + "".join(order))
    assert fallback_points(path) == expected


@pytest.mark.parametrize("text", [None, "", "  \n"])
def test_fallback_points_need_a_log(tmp_path, text):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationLogError):
        fallback_points(path)
