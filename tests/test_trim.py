import pytest

import trim


def linear(slope, offset):
    gain = lambda code: offset + slope * code  # noqa: E731
    return lambda codes: [gain(code) for code in codes]


def table(gains):
    return lambda codes: [gains[code] for code in codes]


@pytest.mark.parametrize("slope, offset, start, expected", [
    (0.035, 7.3, 20, 20),        # rising, 8.0 exactly at code 20, started there
    (0.035, 7.335, 20, 19),      # rising, 8.0 at code 19
    (-0.035, 8.7, 20, 20),       # falling with the code
    (0.07, 7.03, 20, 14),        # 8.01 at 14 beats 7.94 at 13, six codes away
    (0.07, 7.03, 5, 14),         # the same from below
])
def test_search_picks_the_code_nearest_eight(slope, offset, start, expected):
    best, cache = trim.search(linear(slope, offset), start)
    assert best == expected
    assert len(cache) <= 3 + abs(expected - start)
    assert {expected - 1, expected, expected + 1} <= set(cache)


def test_search_takes_the_nearer_neighbour_in_both_orders():
    gains = {code: 7.3 + 0.05 * code for code in range(32)}
    gains[13], gains[14] = 7.97, 8.04
    assert trim.search(table(gains), 14)[0] == 13
    gains[13], gains[14] = 7.94, 8.01
    assert trim.search(table(gains), 13)[0] == 14


def test_search_runs_a_step_side_by_side():
    batches = []

    def gains_of(codes):
        batches.append(list(codes))
        return [7.3 + 0.035 * code for code in codes]

    trim.search(gains_of, 20)
    assert batches[0] == [19, 20, 21]
    assert all(len(batch) <= 2 for batch in batches[1:])


def test_search_at_the_end_of_the_range():
    assert trim.search(linear(0.01, 7.5), 20)[0] == 31
    assert trim.search(linear(0.01, 8.2), 3)[0] == 0
    assert trim.search(linear(0.01, 8.2), 0)[0] == 0


def test_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim.measure.MeasureError):
        trim.environment()


def test_committed_code_garbled_fails(tmp_path, monkeypatch):
    path = tmp_path / "trim_code.inc"
    path.write_text("* no code here\n")
    monkeypatch.setattr(trim, "COMMITTED", path)
    with pytest.raises(trim.measure.MeasureError):
        trim.committed_code()
    path.write_text(".param trim_code=18\n")
    assert trim.committed_code() == 18
