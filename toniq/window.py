# ----------------------------------------------------------------------------
# window.py : transient window and its stretch rule
# ----------------------------------------------------------------------------

from toniq.bench import START

MARGIN     = 3.0        # window after the ramp, in expected output times
FACTOR     = 4.0        # growth of a window whose measure did not trigger
EXTENSIONS = 3          # stretches after the first window


class WindowError(ValueError):
    pass


def output_time(expected, stretch=1.0):
    """Time the run allows the output after its input ramp, for an expected delay plus transition."""
    if not (expected > 0 and stretch >= 1.0):
        raise WindowError(f"expected output time {expected!r} or stretch {stretch!r} gives no window")
    return MARGIN * expected * stretch


def span(ramp, expected, steps, stretch=1.0):
    """End of a run and its step: the step counts STEPS over the output's time alone, never over the ramp.

    Counting them over the whole window let a long input ramp coarsen the step, so that sky130 inv_8's
    fall transition at 0.61 V and -40 C (slew 3.2 us, ramp in a 27 us window) moved 0.83 % when the
    count was doubled from 250.
    """
    allowed = output_time(expected, stretch)
    return START + ramp + allowed, allowed / steps


def stretched(pending, attempt):
    """Runs of the keys in PENDING (key to first stretch) until every measure has triggered.

    ATTEMPT runs one deck for a mapping of keys to stretches and returns the figures of each key, None
    where its measure did not trigger, and the run. A key that did not trigger runs again with its
    window stretched by FACTOR, at most EXTENSIONS times. Returns the figures by key, the keys that never
    triggered with their last stretch, and the last run.
    """
    found, pending, result = {}, dict(pending), None
    for _ in range(EXTENSIONS + 1):
        figures, result = attempt(dict(pending))
        for key in list(pending):
            if figures.get(key) is None:
                pending[key] *= FACTOR
            else:
                found[key] = figures[key]
                del pending[key]
        if not pending:
            break
    return found, pending, result
