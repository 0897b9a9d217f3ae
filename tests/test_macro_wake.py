import pytest

from measure import macro
from stimulus import plans


def results(words):
    """The macro plan's cycles with each wake-up read giving the next of words, at the CLK fall and
    before the next rise, and every other cycle its expected word."""
    plan = plans.macro()
    found, given = [], iter(words)
    for cycle in plan.cycles:
        word = next(given) if cycle.phase == "wake" else cycle.expect
        found.append({"cycle": cycle, "rise": cycle.rise, "fall": cycle.fall, "at_fall": word, "before_next": word})
    return found, plan


def expected():
    return [cycle.expect for cycle in plans.macro().cycles if cycle.phase == "wake"]


def test_the_plan_reads_the_same_word_in_three_wake_up_cycles():
    assert len(expected()) == 3 and len(set(expected())) == 1


def test_good_wake_up_reads_have_no_error():
    assert macro.wake_errors(*results(expected())) == 0


def test_a_wrong_read_before_the_first_correct_one_is_the_wake_up_s_not_an_error():
    good = expected()[0]
    assert macro.wake_errors(*results([0x00, good, good])) == 0


@pytest.mark.parametrize("wrong_at", [1, 2])
def test_a_wrong_read_after_the_first_correct_one_counts_at_the_fall_and_before_the_next_rise(wrong_at):
    words = expected()
    words[wrong_at] ^= 0x44
    assert macro.wake_errors(*results(words)) == 4


def test_no_correct_read_counts_no_error_here():
    assert macro.wake_errors(*results([0x00, 0x00, 0x00])) == 0
