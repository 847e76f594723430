"""Offset counter of rx_logic (offset_counter with the strobe of trim_control), step for step."""

START_CODE = 64
TOP_CODE = 127
WORDS_PER_STEP = 4
DECISIONS_PER_WORD = 8
REVERSALS = 4
AVERAGED_STEPS = 32
RAIL_STEPS = 16


class SearchError(ValueError):
    pass


def ones(decisions):
    """Number of ones in one word of eight decisions, given as bits or as an integer."""
    if isinstance(decisions, int) and not isinstance(decisions, bool):
        if not 0 <= decisions < 1 << DECISIONS_PER_WORD:
            raise SearchError(f"word {decisions} is not eight bits")
        return bin(decisions).count("1")
    values = list(decisions)
    if len(values) != DECISIONS_PER_WORD or any(value not in (0, 1) for value in values):
        raise SearchError(f"a word is eight decisions of 0 or 1, got {values!r}")
    return sum(values)


class OffsetCounter:
    """One slicer's trim counter. step() is one strobe with the word of that clock."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.code = START_CODE
        self.direction = 0
        self.reversals = 0
        self.averaged = 0
        self.total = 0
        self.rail_steps = 0

    @property
    def midpoint(self):
        # mean of the dither's codes, a tie rounding down
        return (self.total + AVERAGED_STEPS // 2 - 1) // AVERAGED_STEPS

    @property
    def turned(self):
        return self.reversals > 0

    @property
    def dithered(self):
        return self.averaged >= AVERAGED_STEPS

    @property
    def rail_fault(self):
        return self.rail_steps == RAIL_STEPS

    def step(self, decisions):
        count = ones(decisions)
        if self.rail_fault or self.dithered:
            return
        up = count * 2 < DECISIONS_PER_WORD
        down = count * 2 > DECISIONS_PER_WORD

        # a tie at an end counts as held there
        held = (self.code == 0 and not up) or (self.code == TOP_CODE and not down)
        self.rail_steps = self.rail_steps + 1 if held else 0

        # a majority of ones means the trim is too high
        code = self.code
        if up and code != TOP_CODE:
            self.code = code + 1
        elif down and code != 0:
            self.code = code - 1

        # turning points, then the mean of the dither
        turning = (up and self.direction < 0) or (down and self.direction > 0)
        if self.reversals >= REVERSALS:
            self.total += code
            self.averaged += 1
        elif turning:
            self.reversals += 1
        if up:
            self.direction = +1
        elif down:
            self.direction = -1

    def state(self):
        return self.code, self.midpoint, self.dithered, self.rail_fault


def search(decide, max_steps=1024):
    """Run one counter, strobed every four words, against decide(code).

    decide(code) returns the word the slicer makes with that code applied. The
    search ends once the counter has dithered or faulted, as trim_control's run
    does for a single slicer. Each step sees the word of the code it steps from,
    which in the logic is true only once the strobe comes every four words. Returns the code left applied (the midpoint, or the
    code at the rail after a fault), whether it faulted, and the words taken.
    """
    counter = OffsetCounter()
    steps = 0
    words = 0
    while not (counter.dithered or counter.rail_fault):
        if steps >= max_steps:
            raise SearchError(f"the counter did not settle in {max_steps} steps (code {counter.code})")
        # a step every word until the first turn, then every four
        words += WORDS_PER_STEP if counter.turned else 1
        counter.step(decide(counter.code))
        steps += 1
    final = counter.code if counter.rail_fault else counter.midpoint
    return final, counter.rail_fault, words


def threshold_decisions(thresholds, level=0.0):
    """decide(code) for a slicer without noise whose threshold at each code is known.

    The slicer decides 1 when the input (level) lies above its threshold.
    """
    values = list(thresholds)
    if len(values) != TOP_CODE + 1:
        raise SearchError(f"expected {TOP_CODE + 1} thresholds, got {len(values)}")

    def decide(code):
        return [1 if level > values[code] else 0] * DECISIONS_PER_WORD

    return decide
