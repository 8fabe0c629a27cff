import pytest

from guarsyn.logicbench import BENCH, LogicError, compile_bench, figures, run_bench

WINDOW = 1024
TAP_SPAN_V = 0.1649 * 1.8
NAMES = ["gain", "upper_half", "preset_end", "preset_moves", "cycles"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_bench(BENCH / "gain_cal_tb.sv", tmp_path_factory.mktemp("gain") / "gain_cal.vvp")


def counts_for(ratio, offset, kvco_low, kvco_high):
    """Window counts at the three taps, with vset_mid at ratio x (1 + offset)."""
    mid = ratio * (1 + offset) * 100e6
    per_count = 2 * 100e6 / WINDOW
    low = mid - kvco_low * TAP_SPAN_V
    high = mid + kvco_high * TAP_SPAN_V
    return [round(value / per_count) for value in (low, mid, high)]


def expected_code(kvco, ratio):
    reference = 1.0 * 35e6 / 24
    return min(range(16), key=lambda code: abs((0.4 + 0.1 * code) * kvco / ratio - reference))


def calibrate(binary, counts, nint, frac):
    low, mid, high = counts
    text = run_bench(binary, [f"low={low}", f"mid={mid}", f"high={high}", f"nint={nint}", f"frac={frac:06x}"])
    return {name: int(value) for name, value in figures(text, NAMES).items()}


@pytest.mark.parametrize("kvco, ratio, code", [(35e6, 24.0, 6), (25e6, 24.0, 10), (22e6, 24.0, 12), (45e6, 24.0, 4),
                                               (30e6, 23.4, 7), (40e6, 24.6, 5), (60e6, 24.0, 2),
                                               (100e6, 24.0, 0), (15e6, 24.0, 15)])
def test_code_for_known_slope(binary, kvco, ratio, code):
    assert expected_code(kvco, ratio) == code
    nint, frac = int(ratio), round((ratio - int(ratio)) * (1 << 24))
    result = calibrate(binary, counts_for(ratio, 0.002, kvco, kvco), nint, frac)
    assert result["gain"] == code
    assert result["preset_end"] == 2
    assert result["preset_moves"] == 0


@pytest.mark.parametrize("offset, upper", [(0.002, 0), (-0.002, 1)])
def test_half_where_the_loop_locks(binary, offset, upper):
    # The two halves differ: 25 MHz/V below vset_mid and 45 MHz/V above, in both orders.
    for low, high in ((25e6, 45e6), (45e6, 25e6)):
        result = calibrate(binary, counts_for(24.0, offset, low, high), 24, 0)
        assert result["upper_half"] == upper
        assert result["gain"] == expected_code(high if upper else low, 24.0)


def test_counts_that_wrap(binary):
    counts = counts_for(24.0, 0.002, 35e6, 35e6)
    assert counts[1] > 4096
    result = calibrate(binary, counts, 24, 0)
    assert result["gain"] == 6


def test_flat_slope_takes_the_highest_code(binary):
    result = calibrate(binary, [12300, 12300, 12300], 24, 0)
    assert result["gain"] == 15
    assert result["cycles"] < 10000


def test_missing_count_fails(binary):
    with pytest.raises(LogicError):
        run_bench(binary, ["low=1", "mid=2", "nint=24", "frac=000000"])
