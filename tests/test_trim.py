from pathlib import Path

import pytest

from benches import trim
from benches.trim import TrimError

LOW, HIGH = trim.CODE_MIN, trim.CODE_MAX
VOTES = trim.VOTES


def codes_of(latch):
    return [code for code, _ in latch.visited]


def test_known_trip_code_without_memory_walks_both_searches():
    latch = trim.search(trim.trip_vote(12))
    search = [-1, 15, 7, 11, 13, 12]
    assert codes_of(latch) == [LOW, HIGH] + search + search + [6, 16]
    assert [ones for _, ones in latch.visited] == [0, VOTES] + 2 * [0, VOTES, 0, 0, VOTES, VOTES] + [0, VOTES]
    assert latch.presets == [None, None] + 6 * [LOW] + 6 * [HIGH] + [HIGH, LOW]
    assert latch.picks == (11, 11) and latch.result == 11
    assert not latch.out_of_range and not latch.noisy
    assert trim.trips_of(latch) == (12, 12)


def test_memory_gives_the_rounded_mean_of_the_picks_after_a_0_and_after_a_1():
    latch = trim.search(trim.trip_vote(12, 9))
    assert latch.picks == (11, 8)
    assert latch.result == 10
    assert codes_of(latch)[8:14] == [-1, 15, 7, 11, 9, 8]
    assert codes_of(latch)[-2:] == [5, 15]
    assert not latch.noisy
    assert trim.trips_of(latch) == (12, 9)


@pytest.mark.parametrize("first, second, mean", [
    (11, 8, 10), (8, 11, 10), (2, -1, 1), (-5, -8, -6), (-8, -5, -6), (-21, -23, -22), (LOW, HIGH, 0),
    (HIGH, HIGH, HIGH), (LOW, LOW, LOW),
])
def test_rounded_mean_rounds_halves_up(first, second, mean):
    assert trim.rounded_mean(first, second) == mean


def test_preset_decides_before_the_vote():
    # a latch that would vote 1 at code 10 after a 1 votes 0 there after the preset to -32
    latch = trim.MemoryLatch(12, 9, last=1)
    assert latch.vote(10) == VOTES
    assert latch.vote(10, preset=LOW) == 0
    assert latch.vote(10, preset=HIGH) == VOTES


def test_range_ends_are_voted_first_and_without_a_preset():
    bottom = trim.search(trim.trip_vote(LOW + 1))
    assert codes_of(bottom)[:2] == [LOW, HIGH] and bottom.presets[:2] == [None, None]
    assert bottom.picks == (LOW, LOW) and bottom.result == LOW
    top = trim.search(trim.trip_vote(HIGH))
    assert top.picks == (HIGH - 1, HIGH - 1) and top.result == HIGH - 1
    assert not bottom.noisy and not top.noisy


def check_votes(vote):
    """(code, preset) of the check votes, those after the search's own."""
    searched = len(trim.search(vote, checks=False).visited)
    latch = trim.search(vote)
    return [(code, preset) for (code, _), preset in zip(latch.visited[searched:], latch.presets[searched:])]


def test_a_check_code_beyond_an_end_is_skipped():
    # trims at -32 and +30 would check at -37 and +35, so only the other side is voted
    assert check_votes(trim.trip_vote(LOW + 1)) == [(LOW + trim.CHECK_CODES, LOW)]
    assert check_votes(trim.trip_vote(HIGH)) == [(HIGH - 1 - trim.CHECK_CODES, HIGH)]
    # the last trims that still vote both checks
    assert check_votes(trim.trip_vote(LOW + 6)) == [(LOW, HIGH), (LOW + 10, LOW)]
    assert check_votes(trim.trip_vote(HIGH - 4)) == [(HIGH - 10, HIGH), (HIGH, LOW)]


def test_a_quiet_latch_next_to_an_end_is_not_noisy():
    # The trip lies between -32 and -31, so noise splits the votes at -32 while every other
    # code decides 1. A check clamped to -32 would have called this latch noisy.
    def vote(code, preset=None):
        return 20 if code == LOW else VOTES

    latch = trim.search(vote)
    assert not latch.out_of_range and not latch.noisy and latch.result == LOW
    assert check_votes(vote) == [(LOW + trim.CHECK_CODES, LOW)]


@pytest.mark.parametrize("trip", range(LOW + 1, HIGH + 1))
def test_every_check_code_lies_in_the_range(trip):
    latch = trim.search(trim.trip_vote(trip))
    checks = [code for code, _ in check_votes(trim.trip_vote(trip))]
    assert 1 <= len(checks) <= 2 and not latch.noisy and not latch.out_of_range
    assert all(LOW <= code <= HIGH and abs(code - latch.result) == trim.CHECK_CODES for code in checks)


@pytest.mark.parametrize("trip", range(LOW + 1, HIGH + 1))
def test_unanimous_votes_keep_the_highest_code_that_decides_0(trip):
    latch = trim.search(trim.trip_vote(trip), checks=False)
    assert latch.result == trip - 1
    assert 2 + 2 * 5 <= len(latch.visited) <= 2 + 2 * 6
    assert latch.presets[-1] == HIGH


@pytest.mark.parametrize("trip, result, trips", [
    (LOW - 8, LOW, (LOW, LOW)), (LOW, LOW, (LOW, LOW)), (HIGH + 1, HIGH, (HIGH + 1, HIGH + 1)),
    (HIGH + 8, HIGH, (HIGH + 1, HIGH + 1)),
])
def test_a_latch_beyond_an_end_is_out_of_range_at_that_end(trip, result, trips):
    latch = trim.search(trim.trip_vote(trip))
    assert latch.out_of_range and latch.result == result
    assert len(latch.visited) == 2
    assert trim.trips_of(latch) == trips


def test_ends_deciding_the_wrong_way_round_are_out_of_range_at_0():
    latch = trim.search(lambda code, preset: VOTES if code == LOW else 0)
    assert latch.out_of_range and latch.result == 0
    with pytest.raises(TrimError):
        trim.trips_of(latch)


@pytest.mark.parametrize("ones_low, ones_high, pick", [(28, 40, 0), (24, 36, 1), (20, 44, 0)])
def test_the_pick_is_the_code_nearer_an_even_split(ones_low, ones_high, pick):
    # split votes at codes 0 and 1 around a trip at 1; a tie keeps the low code
    def vote(code, preset):
        return {0: ones_low, 1: ones_high}.get(code, 0 if code < 1 else VOTES)

    latch = trim.search(vote, checks=False)
    assert latch.picks == (pick, pick)


def test_a_noisy_check_vote_flags_the_latch():
    def vote(code, preset, noisy_code=11 - trim.CHECK_CODES):
        if code == noisy_code:
            return trim.TOLERANCE + 1
        return 0 if code < 12 else VOTES

    latch = trim.search(vote)
    assert latch.result == 11 and latch.noisy
    assert not trim.search(lambda code, preset: trim.TOLERANCE if code == 6 else vote(code, preset, None)).noisy
    high = trim.search(lambda code, preset: VOTES - trim.TOLERANCE - 1 if code == 16 else vote(code, preset, None))
    assert high.noisy


@pytest.mark.parametrize("ones", [-1, VOTES + 1, 3.5, True, "3", None])
def test_garbled_votes_raise(ones):
    latch = trim.TrimSearch()
    with pytest.raises(TrimError):
        latch.update(ones)


def test_a_finished_search_takes_no_more_votes():
    latch = trim.search(trim.trip_vote(5))
    with pytest.raises(TrimError):
        latch.update(0)


def test_trip_codes_need_unanimous_votes():
    latch = trim.search(lambda code, preset: 20 if code == 11 else (0 if code < 12 else VOTES))
    with pytest.raises(TrimError):
        trim.trips_of(latch)


def test_trips_round_trip_through_a_file(tmp_path):
    trips = {"ep": (12, 10), "en": (-4, -4), "op": (LOW, LOW), "on": (HIGH + 1, HIGH + 1)}
    searches = {latch: trim.search(trim.trip_vote(*trips[latch])) for latch in trim.LATCHES}
    path = trim.write_trips(tmp_path / "trips.txt", searches, "test")
    assert trim.read_trips(path) == {"ep": (12, 10, 10), "en": (-4, -4, -5), "op": (LOW, LOW, LOW),
                                     "on": (HIGH + 1, HIGH + 1, HIGH)}


def test_read_trips_fails_on_a_missing_file(tmp_path):
    with pytest.raises(TrimError, match="no trip case"):
        trim.read_trips(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "ep 12 12 11\nen 11 11 10\nop -16 -16 -17\n",
    "ep 12 12 11\nen 11 11 10\nop -16 -16 -17\non -4 -5\n",
    "ep 12 12 11\nen 11 11 10\nop -16 -16 -17\non -4 -4 -5 0\n",
    "ep 12 12 11\nen 11 11 10\nop -16 -16 -17\non -4 x -5\n",
    "ep 12 12 11\nen 11 11 10\nop -16 -16 -17\nxx -4 -4 -5\n",
    "ep 12 12 11\nep 12 12 11\nen 11 11 10\nop -16 -16 -17\non -4 -4 -5\n",
    "ep 12 12 11\nen 11 11 10\nop -16 -16 -17\non -4 -4 32\n",
    "ep 12 12 11\nen 11 11 10\nop -16 -33 -17\non -4 -4 -5\n",
])
def test_read_trips_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "trips.txt"
    path.write_text("# latch after_zero after_one code\n" + text)
    with pytest.raises(TrimError):
        trim.read_trips(path)


def test_recorded_case_reads():
    found = trim.read_trips(Path(__file__).parent / "cases" / "offset_trips_tt.txt")
    assert found == {"ep": (14, 10, 11), "en": (12, 10, 10), "op": (8, 6, 6), "on": (4, 2, 2)}


def test_a_latch_that_favours_the_other_decision_splits_its_vote():
    latch = trim.MemoryLatch(9, 12)
    assert latch.vote(10, preset=LOW) == VOTES // 2
    assert latch.vote(10, preset=HIGH) == VOTES // 2
    assert latch.vote(8) == 0 and latch.vote(12) == VOTES
