"""The loop logic in Python, one clk_half cycle a call.

BAND, INJECT and TRACK follow rtl/ (band_search, freq_counter, sequencer, gating_pattern,
decision_split, dll_control, ftl_control). BAND is a binary search of the coarse code that waits 8
clk_half cycles after each trial bit, counts div64 over the next 256 and keeps the bit unless the count
is under 256. ALIGN follows an earlier dll_control: its tap search votes over the same short windows as
the fine gear, with no return from a falling-crossing lock and no tap-size measurement. FINE still
follows the architecture's description rather than rtl/fine_search: a beat search on the free-running
tank's decisions that steps the fine code by the offset the beat implies until the beat is longer
than its bound.
"""
from dataclasses import dataclass

RESET, BAND, FINE, INJECT, ALIGN, TRACK = range(6)
STATE_NAMES = ("RESET", "BAND", "FINE", "INJECT", "ALIGN", "TRACK")
RATES = {0: 2, 1: 4, 2: 8}


@dataclass
class Settings:
    gate_rate: int = 1
    pw_code: int = 7
    preset_coarse: int = 16
    preset_fine: int = 256
    preset_tap: int = 8
    preset_dcdl: int = 128
    tap_size: int = 80
    band_cycles: int = 256
    band_settle: int = 8
    band_steps: int = 5
    fine_window: int = 512
    fine_transitions: int = 8
    fine_bound: int = 3
    fine_tries: int = 12
    fine_lsb_ppm: float = 45.0
    inject_cycles: int = 64
    lock_reversals: int = 8
    align_window: int = 4
    align_first_step: int = 8
    align_reversals: int = 4
    # DCDL fine code during the tap search; the RTL uses mid-scale
    search_fine: int = 128
    track_periods: int = 16
    run_limit: int = 16
    fast_step: int = 4
    track_votes: int = 2
    # the DLL steps boost_step in TRACK once more than boost_after windows in a row had one sign
    boost_after: int = 4
    boost_step: int = 4
    fine_enabled: bool = True


class Gating:
    def __init__(self, rate):
        self.rate = rate
        self.count = 0
        self.history = [False, False]

    @property
    def last(self):
        return {0: 0, 1: 1, 2: 3}[self.rate]

    @property
    def period_end(self):
        return self.count == self.last

    @property
    def blank(self):
        return self.history[0]

    @property
    def post_blank(self):
        return self.history[1]

    def tick(self, active, gate_rate):
        end = self.period_end
        self.count = 0 if end else self.count + 1
        if end and gate_rate in RATES:
            self.rate = gate_rate
        self.history = [active and end, self.history[0]]


class Ftl:
    def __init__(self, s, code):
        self.s = s
        self.code = code
        self.reset()

    def reset(self):
        self.step = self.s.fast_step
        self.moved = False
        self.last_fast = False
        self.vote_sum = 0
        self.reversals = 0

    def tick(self, track, valid, fast):
        if not track:
            self.reset()
            return
        if not valid:
            return
        reversal = self.moved and fast != self.last_fast
        next_step = self.step >> 1 if reversal and self.step > 1 else self.step
        tracking = self.step == 1
        if tracking:
            total = self.vote_sum + (1 if fast else -1)
            full = abs(total) >= self.s.track_votes
            move = int(full)
            self.vote_sum = 0 if full else total
        else:
            move = next_step
        self.code = max(0, self.code - move) if fast else min(511, self.code + move)
        self.step = next_step
        self.moved = True
        self.last_fast = fast
        if reversal and self.reversals < 15:
            self.reversals += 1


class Dll:
    def __init__(self, s, tap, fine):
        self.s = s
        self.tap, self.fine = tap, fine
        self.load(False, tap, fine)
        self.rail = False
        self.was_track = False
        self.run = 0
        self.run_more = False
        self.same = 0
        self.last_sign = 0

    def load(self, search, tap, fine):
        self.tap = 0 if search else tap
        self.fine = self.s.search_fine if search else fine
        self.searching = search
        self.seen_early = False
        self.step = self.s.align_first_step
        self.reversals = 0
        self.moved = False
        self.last_up = False
        self.aligned = False
        self.settled = False
        self.count = 0
        self.sum = 0

    def _window_end(self, align, period_end):
        if align:
            return self.count == self.s.align_window - 1
        return period_end and self.count == self.s.track_periods - 1

    def tick_align(self, vote, tap_size):
        s = self.s
        if self.rail or self.aligned:
            return
        total = self.sum + vote
        end = self._window_end(True, False)
        if end:
            self.count, self.sum = 0, 0
        else:
            self.count += 1
            if self.count != 1:
                self.sum = total
        if end and self.searching:
            if total > 0:
                self.seen_early = True
            if total <= 0 and self.seen_early:
                self.searching = False
                self.fine = max(0, self.s.search_fine - (tap_size >> 1))
            elif self.tap == 15:
                self.rail = True
            else:
                self.tap += 1
            return
        if end:
            reversal = self.moved and total != 0 and (total > 0) != self.last_up
            next_step = self.step >> 1 if reversal and self.step > 1 else self.step
            if total == 0 or reversal:
                if self.step == 1:
                    self.reversals += 1
                    if self.reversals >= s.align_reversals:
                        self.aligned = True
            self.step = next_step
            if total != 0:
                self.moved = True
                self.last_up = total > 0
                if total > 0 and self.fine + next_step > 255 or total < 0 and self.fine < next_step:
                    self.rail = True
                elif total > 0:
                    self.fine += next_step
                else:
                    self.fine -= next_step

    def tick_track(self, vote, period_end, a_valid, a_more, b_more, tap_size, rate=0):
        s = self.s
        limit = s.run_limit << rate
        # runs of equal decisions, bb_a before bb_b
        more_a = a_more if a_valid else self.run_more
        run_a = self.run if not a_valid else (self.run + 1 if a_more == self.run_more and self.run else 1)
        run_b = run_a + 1 if b_more == more_a and run_a else 1
        self.run = min(run_b, limit)
        self.run_more = b_more
        if not self.was_track:
            self.was_track = True
            self.count = self.sum = 0
            self.moved = False
            self.long_run = self.seen_more = self.seen_less = False
            self.same = 0
            return
        total = self.sum + vote
        end = self._window_end(False, period_end)
        if end:
            self.count = self.sum = 0
            self.settled = (not self.long_run and run_a < limit and run_b < limit
                            and (self.seen_more or b_more or (a_valid and a_more))
                            and (self.seen_less or not b_more or (a_valid and not a_more)))
            self.long_run = self.seen_more = self.seen_less = False
        else:
            self.sum = total
            if period_end:
                self.count += 1
            self.long_run = self.long_run or run_a >= limit or run_b >= limit
            self.seen_more = self.seen_more or b_more or (a_valid and a_more)
            self.seen_less = self.seen_less or not b_more or (a_valid and not a_more)
        if not end:
            return
        if total == 0:
            self.same = 0
            return
        sign = 1 if total > 0 else -1
        self.same = self.same + 1 if self.moved and sign == self.last_sign else 1
        self.moved, self.last_sign = True, sign
        step = s.boost_step if self.same > s.boost_after else 1
        for _ in range(step):
            self._track_step(sign, tap_size)

    def _track_step(self, sign, tap_size):
        if sign > 0:
            if self.fine != 255:
                self.fine += 1
            elif self.tap != 15:
                self.tap += 1
                self.fine = 255 if tap_size == 0 else 256 - tap_size
        else:
            if self.fine != 0:
                self.fine -= 1
            elif self.tap != 0:
                self.tap -= 1
                self.fine = 0 if tap_size == 0 else tap_size - 1


class Logic:
    """Sequencer with BAND and FINE ahead of the RTL's INJECT, ALIGN and TRACK."""

    def __init__(self, settings=None, start=BAND):
        self.s = settings or Settings()
        s = self.s
        self.start = start
        self.state = RESET
        self.count = 0
        self.coarse = s.preset_coarse
        self.ftl = Ftl(s, s.preset_fine)
        self.dll = Dll(s, s.preset_tap, s.preset_dcdl)
        self.gating = Gating(1)
        self.inj_en = False
        self.locked = False
        self.cal_fail = False
        self.band_bit = 4
        self.band_code = 0
        self.band_counting = False
        self.fine_edges = 0
        self.fine_changes = 0
        self.fine_last = None
        self.fine_tries = 0
        self.fine_previous = None
        self.fine_direction = -1
        self.divider_start = None

    @property
    def fine(self):
        return self.ftl.code

    @property
    def blank(self):
        return self.gating.blank

    def codes(self):
        return dict(coarse=self.coarse, fine=self.ftl.code, tap=self.dll.tap, dcdl_fine=self.dll.fine,
                    pw=self.s.pw_code, inj_en=self.inj_en)

    def tick(self, enable, bb_a, bb_b, divider_phase=0.0):
        """One rising clk_half edge. divider_phase is the DCO's cycle count so far, for the frequency counter."""
        s = self.s
        if not enable:
            self.__init__(s, self.start)
            return
        state = self.state
        post_blank = self.gating.post_blank
        period_end = self.gating.period_end
        nxt = state
        restart = False

        if state == RESET:
            self.coarse = s.preset_coarse
            self.ftl.code = s.preset_fine
            self.dll.load(False, s.preset_tap, s.preset_dcdl)
            nxt = self.start
            if nxt == BAND:
                self.band_bit, self.band_code = 4, 0
                self.coarse = 1 << 4
                self.divider_start = divider_phase
            elif nxt == FINE:
                self._fine_start()
        elif state == BAND:
            if self.count == s.band_settle - 1:
                self.divider_start = divider_phase
            elif self.count == s.band_settle + s.band_cycles - 1:
                counted = int(divider_phase // 64) - int(self.divider_start // 64)
                if counted >= s.band_cycles:
                    self.band_code = self.coarse
                self.band_bit -= 1
                if self.band_bit >= 0:
                    self.coarse = self.band_code | (1 << self.band_bit)
                else:
                    self.coarse = self.band_code
                    nxt = FINE if s.fine_enabled else INJECT
                    if nxt == FINE:
                        self._fine_start()
                self.divider_start = divider_phase
                restart = True
        elif state == FINE:
            nxt = self._fine_tick(bb_a, bb_b)
        elif state == INJECT:
            if self.count == s.inject_cycles - 1:
                self.dll.load(True, s.preset_tap, s.preset_dcdl)
                nxt = ALIGN
        elif state == ALIGN:
            vote = (0 if post_blank else (1 if bb_a else -1)) + (1 if bb_b else -1)
            self.dll.tick_align(vote, s.tap_size)
            if self.dll.rail:
                self.cal_fail = True
            if self.dll.aligned:
                nxt = TRACK
        if state == TRACK:
            vote = (0 if post_blank else (1 if bb_a else -1)) + (1 if bb_b else -1)
            self.dll.tick_track(vote, period_end, not post_blank, bb_a, bb_b, s.tap_size, s.gate_rate)
        self.ftl.tick(state == TRACK, post_blank, bb_a)

        self.count = self.count + 1 if nxt == state and not restart else 0
        self.state = nxt
        self.inj_en = nxt in (INJECT, ALIGN, TRACK)
        self.locked = nxt == TRACK and self.ftl.reversals >= s.lock_reversals and self.dll.settled
        self.gating.tick(self.inj_en, s.gate_rate)

    # FINE: beat of the free-running tank's decisions

    def _fine_start(self):
        self.fine_edges = 0
        self.fine_changes = 0
        self.fine_last = None

    def _fine_tick(self, bb_a, bb_b):
        s = self.s
        if self.cal_fail:
            return FINE
        for decision in (bb_a, bb_b):
            if self.fine_last is not None and decision != self.fine_last:
                self.fine_changes += 1
            self.fine_last = decision
            self.fine_edges += 1
        if self.fine_changes < s.fine_transitions and self.fine_edges < s.fine_window:
            return FINE
        if self.fine_edges >= s.fine_window and self.fine_changes <= s.fine_bound:
            return INJECT

        # Each transition is half a beat, and the tank gains 32 eps cycles a reference period, so
        # |eps| = transitions / (64 edges). The beat gives no sign: a move that lengthens the offset
        # reverses the direction of the next one.
        offset = self.fine_changes / (64 * self.fine_edges)
        if self.fine_previous is not None and offset > self.fine_previous:
            self.fine_direction = -self.fine_direction
        self.fine_previous = offset
        step = max(1, round(offset / (s.fine_lsb_ppm * 1e-6)))
        code = self.ftl.code + self.fine_direction * step
        self.fine_tries += 1
        if not 0 <= code <= 511 or self.fine_tries > s.fine_tries:
            # no fine code reaches the bound: FINE holds with cal_fail set
            self.cal_fail = True
            return FINE
        self.ftl.code = code
        self._fine_start()
        # the first decisions after a move still see the tank settling to the new code
        self.fine_last = None
        return FINE
