# ----------------------------------------------------------------------------
# test_window.py : transient window and its stretch rule
# ----------------------------------------------------------------------------

import pytest

from toniq import window
from toniq.bench import START

NS = 1e-9


def test_span_counts_steps_over_the_output_time_alone():
    stop, step = window.span(ramp=40 * NS, expected=2 * NS, steps=500)
    assert stop == pytest.approx(START + 40 * NS + 6 * NS, rel=1e-12)
    assert step == pytest.approx(6 * NS / 500, rel=1e-12)


@pytest.mark.parametrize("expected, stretch", [(0.0, 1.0), (-1e-9, 1.0), (1e-9, 0.5), (float("nan"), 1.0)])
def test_no_window_for_a_garbled_time(expected, stretch):
    with pytest.raises(window.WindowError):
        window.output_time(expected, stretch)


def attempts_until(triggers):
    """An attempt whose key K triggers from stretch TRIGGERS[K] on, recording every batch."""
    batches = []

    def attempt(batch):
        batches.append(dict(batch))
        return {key: (stretch if stretch >= triggers[key] else None) for key, stretch in batch.items()}, len(batches)

    return attempt, batches


def test_each_key_stretched_until_it_triggers():
    attempt, batches = attempts_until({"a": 1.0, "b": 16.0})
    found, pending, last = window.stretched({"a": 1.0, "b": 1.0}, attempt)
    assert found == {"a": 1.0, "b": 16.0} and not pending
    assert batches == [{"a": 1.0, "b": 1.0}, {"b": 4.0}, {"b": 16.0}] and last == 3


def test_stretch_ends_after_the_last_extension():
    last_stretch = window.FACTOR ** window.EXTENSIONS
    attempt, batches = attempts_until({"a": last_stretch})
    found, pending, _ = window.stretched({"a": 1.0}, attempt)
    assert found == {"a": last_stretch} and len(batches) == window.EXTENSIONS + 1

    attempt, batches = attempts_until({"a": last_stretch * window.FACTOR})
    found, pending, _ = window.stretched({"a": 1.0}, attempt)
    assert not found and list(pending) == ["a"] and len(batches) == window.EXTENSIONS + 1
