import pytest

from guarsyn.logicbench import BENCH, LogicError, compile_bench, figures, run_bench

WINDOW = 256
NAMES = ["band", "fail", "windows", "band_moves", "cycles"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("band_search")
    return compile_bench(BENCH / "band_search_tb.sv", folder / "band_search.vvp")


def band_counts(top_count, step=0.0065):
    """Counts of a 256-cycle window, falling by one band step a code."""
    return [round(top_count * (1 - step) ** band) for band in range(32)]


def search(binary, tmp_path, counts, nint, frac):
    table = tmp_path / "bands.hex"
    table.write_text("".join(f"{count:03x}\n" for count in counts))
    values = figures(run_bench(binary, [f"table={table}", f"nint={nint}", f"frac={frac:06x}"]), NAMES)
    return {name: int(value) for name, value in values.items()}


def target(nint, frac):
    return (nint + frac / (1 << 24)) * WINDOW / 2


def nearest(counts, goal):
    # The search settles on the last band at or above the goal, then takes the nearer neighbour.
    found = max([band for band, count in enumerate(counts) if count >= goal], default=0)
    if found < 31 and abs(counts[found + 1] - goal) < abs(counts[found] - goal):
        return found + 1
    return found


@pytest.mark.parametrize("top_count", [3450, 3300, 3150])
@pytest.mark.parametrize("nint, frac", [(24, 0), (23, 0x666666), (23, 0xFD70A4), (24, 0x99999A)])
def test_finds_the_nearest_band(binary, tmp_path, top_count, nint, frac):
    counts = band_counts(top_count)
    goal = target(nint, frac)
    if not counts[31] <= goal <= counts[0]:
        pytest.skip("target outside this table")
    result = search(binary, tmp_path, counts, nint, frac)
    assert result["fail"] == 0
    assert result["band"] == nearest(counts, goal)
    assert abs(counts[result["band"]] - goal) <= 0.5 * max(counts[b] - counts[b + 1] for b in range(31)) + 0.5
    assert result["windows"] == 7
    assert result["band_moves"] == 0


@pytest.mark.parametrize("offset", [-0.2, 0.2])
def test_target_between_two_bands(binary, tmp_path, offset):
    # The target sits near the midpoint of bands 12 and 13, a little toward one or the other.
    counts = band_counts(3300)
    middle = (counts[12] + counts[13]) / 2 + offset * (counts[12] - counts[13])
    ratio = middle * 2 / WINDOW
    nint, frac = int(ratio), round((ratio - int(ratio)) * (1 << 24))
    result = search(binary, tmp_path, counts, nint, frac)
    assert result["fail"] == 0
    assert result["band"] == (12 if offset > 0 else 13)


def test_slowest_band_still_too_fast_fails(binary, tmp_path):
    counts = band_counts(3800)
    assert counts[31] > target(23, 0x666666)
    result = search(binary, tmp_path, counts, 23, 0x666666)
    assert result["fail"] == 1
    assert result["band"] == 31
    assert result["cycles"] < 5000


def test_fastest_band_still_too_slow_fails(binary, tmp_path):
    counts = band_counts(3000)
    assert counts[0] < target(24, 0x99999A)
    result = search(binary, tmp_path, counts, 24, 0x99999A)
    assert result["fail"] == 1
    assert result["band"] == 0


def test_garbled_table_fails(binary, tmp_path):
    table = tmp_path / "bands.hex"
    table.write_text("c00\n" * 20)
    with pytest.raises(LogicError):
        run_bench(binary, [f"table={table}", "nint=24", "frac=000000"])
