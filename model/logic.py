"""The loop logic in Python, register for register as ilcm_core in rtl/, one clk_half cycle a call."""
from dataclasses import dataclass

RESET, BAND, FINE, INJECT, ALIGN, TRACK = range(6)
STATE_NAMES = ("RESET", "BAND", "FINE", "INJECT", "ALIGN", "TRACK")


@dataclass
class Settings:
    gate_rate: int = 1
    pw_code: int = 7
    preset_coarse: int = 16
    preset_fine: int = 256
    preset_tap: int = 8
    preset_dcdl: int = 128
    # TAP_SIZE's reset value, as in register_port
    tap_size: int = 165
    fine_bound: int = 156
    start_phase: int = 0
    # sequencer
    inject_cycles: int = 64
    auto_relock: bool = False
    # BAND and the frequency counter
    band_cycles: int = 256
    band_settle: int = 8
    # FINE
    fine_settle: int = 6
    fine_max_steps: int = 24
    fine_step_scale: int = 228
    fine_sign_step: int = 160
    fine_slow_spacing: int = 4
    fine_enough: int = 33
    # DLL
    align_window: int = 4
    search_window: int = 16
    search_step: int = 64
    jump_window: int = 32
    align_first_step: int = 8
    align_reversals: int = 4
    rail_windows: int = 4
    average_windows: int = 8
    track_periods: int = 16
    boost_after: int = 1
    boost_step: int = 4
    boost_votes: int = 32
    # FTL
    fast_step: int = 4
    fraction_bits: int = 6
    track_step: int = 2
    hold_decisions: int = 8
    decision_latency: int = 2
    # lock flag and loss of lock
    lock_window: int = 16
    qualify_windows: int = 4
    qualify_span: int = 24
    steady_updates: int = 4
    lock_reversals: int = 8
    loss_run_limit: int = 128
    loss_rail_updates: int = 64
    loss_count_error: int = 2
    # with FINE off, BAND hands over to INJECT; the RTL always runs FINE
    fine_enabled: bool = True


class Gating:
    """gating_pattern with a decision latency of two cycles."""

    def __init__(self, rate):
        self.rate = rate
        self.count = 0
        self.history = [False, False]

    @property
    def last(self):
        return 0 if self.rate == 0 else 3 if self.rate == 2 else 1

    @property
    def period_end(self):
        return self.count == self.last

    @property
    def blank(self):
        return self.history[0]

    @property
    def post_blank(self):
        return self.history[1]

    def rate_change(self, gate_rate, hold):
        return self.period_end and not hold and gate_rate != self.rate

    def tick(self, active, start, start_phase, gate_rate, hold):
        end = self.period_end
        next_rate = gate_rate if end and not hold else self.rate
        next_count = 0 if end else (self.count + 1) & 3
        if start:
            mask = (2 if next_rate == 2 else 0) | (1 if next_rate != 0 else 0)
            next_count = (next_count + (start_phase & 3)) & mask
        self.rate = next_rate
        self.count = next_count
        self.history = [active and end, self.history[0]]


class Counter:
    """freq_counter: div64 edges over windows of 256 cycles, or short ones while injecting, read through a Gray
    code and two flops."""

    def __init__(self, s):
        self.window = s.band_cycles
        self.short_window = s.lock_window
        self.meta = 0
        self.now = 0
        self.base = 0
        self.cycles = 0
        self.running = False
        self.count = 0
        self.done = False

    def tick(self, start, injecting, div_edges):
        now = self.now
        self.now = self.meta
        self.meta = div_edges & 1023
        self.done = False
        last = (self.short_window if injecting else self.window) - 1
        if start or (self.running and self.cycles >= last):
            if not start:
                self.count = (now - self.base) & 1023
                self.done = True
            self.base = now
            self.cycles = 0
            self.running = True
        elif self.running:
            self.cycles += 1


class Band:
    """band_search."""

    def __init__(self, s):
        self.s = s
        self.code = 0
        self.bit = 0
        self.wait = 0
        self.waiting = False
        self.active = False
        self.done = False
        self.slow = False

    @property
    def count_start(self):
        return self.active and self.waiting and self.wait == self.s.band_settle - 1

    def tick(self, start, count, count_done):
        if start:
            self.code, self.bit, self.wait = 16, 4, 0
            self.waiting = self.active = True
            self.done = self.slow = False
        elif self.active:
            if self.waiting:
                if self.count_start:
                    self.waiting = False
                self.wait = (self.wait + 1) & 15
            elif count_done:
                fast = count >= 256
                code = self.code if fast else self.code & ~(1 << self.bit)
                if self.bit == 0:
                    self.active = False
                    self.done = True
                    self.slow = not fast and self.code == 1
                else:
                    code |= 1 << (self.bit - 1)
                    self.bit -= 1
                    self.wait = 0
                    self.waiting = True
                self.code = code


IDLE, SETTLING, MEASURE, DIVIDE, MOVE = range(5)


def _majority(bits):
    return bin(bits).count("1") >= 3


class FineSearch:
    """fine_search: beat of the free-running tank's decisions, with its divider one bit a cycle."""

    def __init__(self, s):
        self.s = s
        self.phase = IDLE
        self.code = 0
        self.set = self.band_up = self.band_down = False
        self.done = self.fail = False
        self.settle = 0
        self.steps = 0
        self.up = False
        self.first = True
        self.sign_known = False
        self.last_step = 0
        self.history = 0
        self.filtered = False
        self.edge_index = 0
        self.raw_count = self.raw_first = self.raw_last = 0
        self.filtered_count = self.filtered_first = self.filtered_last = 0
        self.numerator = self.divisor = self.quotient = self.remainder = 0
        self.divide_count = 0
        self.bounding = False
        self.first_quotient = 0

    @property
    def step(self):
        q = self.first_quotient
        return 1 if q == 0 else 511 if q > 511 else q & 511

    def _chosen(self):
        raw_span = (self.raw_last - self.raw_first) & 1023
        use_raw = self.raw_count >= self.s.fine_enough and raw_span < self.s.fine_slow_spacing * (self.raw_count - 1)
        if use_raw:
            return self.raw_count, raw_span
        return self.filtered_count, (self.filtered_last - self.filtered_first) & 1023

    def tick(self, start, start_up, start_code, coarse_low, coarse_high, bb_a, bb_b, bound, count, count_done):
        s = self.s
        history_a = ((self.history << 1) | bb_a) & 31
        history_b = ((history_a << 1) | bb_b) & 31
        filtered_a, filtered_b = _majority(history_a), _majority(history_b)
        newest = bool(self.history & 1)
        filtered = self.filtered
        self.set = self.band_up = self.band_down = False
        self.history = history_b
        self.filtered = filtered_b

        if start:
            self.phase = SETTLING
            self.code = start_code
            self.set = True
            self.done = self.fail = False
            self.settle = 0
            self.steps = 0
            self.up = start_up
            self.first = True
            self.sign_known = False
            return

        sign_known, up = self.sign_known, self.up
        if count_done and not sign_known and self.first:
            self.sign_known = True
            if count < 256:
                self.up = True
            elif count > 256:
                self.up = False

        phase = self.phase
        if phase == SETTLING:
            if self.settle == s.fine_settle - 1:
                self.phase = MEASURE
                self.edge_index = 0
                self.raw_count = 0
                self.filtered_count = 0
            self.settle = (self.settle + 1) & 15
        elif phase == MEASURE:
            edge = self.edge_index
            window_edges = 2 if bound == 0 else 2 * bound
            full = edge + 2 >= window_edges or self.raw_count >= s.fine_enough
            self.raw_count, self.raw_first, self.raw_last = self._transitions(
                bb_a != newest, bb_b != bb_a, edge, self.raw_count, self.raw_first, self.raw_last)
            self.filtered_count, self.filtered_first, self.filtered_last = self._transitions(
                filtered_a != filtered, filtered_b != filtered_a, edge, self.filtered_count, self.filtered_first,
                self.filtered_last)
            self.edge_index = (edge + 2) & 1023
            if full:
                self.phase = DIVIDE
            self.numerator = self.quotient = self.remainder = 0
            self.divide_count = 0
            self.bounding = False
        elif phase == DIVIDE:
            self._divide()
        elif phase == MOVE and (sign_known or not self.first or self.step <= s.fine_sign_step):
            # a large first step waits for the count's sign, because a step the wrong way would alias
            self._move(up, coarse_low, coarse_high)

    @staticmethod
    def _transitions(first_change, second_change, edge, count, first, last):
        if first_change and second_change:
            return (63 if count >= 62 else count + 2), (edge if count == 0 else first), edge + 1
        if first_change:
            return min(count + 1, 63), (edge if count == 0 else first), edge
        if second_change:
            return min(count + 1, 63), (edge + 1 if count == 0 else first), edge + 1
        return count, first, last

    def _divide(self):
        s = self.s
        if self.divide_count == 0:
            count, span = self._chosen()
            if count <= 1:
                self.phase = IDLE
                self.done = True
            else:
                self.numerator = (s.fine_step_scale * (count - 1)) & 0x3FFF
                self.divisor = span if span else 1
                self.divide_count = 1
            return

        # restoring division, one quotient bit a cycle
        shifted = ((self.remainder & 0x3FF) << 1) | (self.numerator >> 13)
        trial = (shifted - self.divisor) & 0x7FF
        bit = 0 if trial & 0x400 else 1
        quotient = ((self.quotient << 1) | bit) & 0x3FFF
        self.remainder = trial if bit else shifted
        self.quotient = quotient
        self.numerator = (self.numerator << 1) & 0x3FFF
        last = self.divide_count == 14
        self.divide_count = (self.divide_count + 1) & 15
        if not last:
            return

        # The step from the spacing is capped by the one from the count over the whole window
        if not self.bounding:
            self.first_quotient = quotient
            count, _ = self._chosen()
            if count >= s.fine_enough:
                self.phase = MOVE
            else:
                self.bounding = True
                self.numerator = (s.fine_step_scale * count) & 0x3FFF
                self.divisor = self.edge_index
                self.quotient = self.remainder = 0
                self.divide_count = 1
        else:
            self.first_quotient = min(self.first_quotient, quotient)
            self.phase = MOVE

    def _move(self, up, coarse_low, coarse_high):
        step = self.step
        direction = (not up) if (not self.first and step > self.last_step) else up
        at_rail = (direction and self.code == 511) or (not direction and self.code == 0)
        steps = self.steps
        self.up = direction
        self.first = False
        self.last_step = step
        self.steps = (steps + 1) & 31
        if steps == self.s.fine_max_steps - 1 or (at_rail and (coarse_low if direction else coarse_high)):
            self.phase = IDLE
            self.fail = True
        elif at_rail:
            # one coarse band on, from mid-scale, with the sign counted again
            self.band_up = direction
            self.band_down = not direction
            self.code = 256
            self.set = True
            self.first = True
            self.sign_known = False
            self.settle = 0
            self.phase = SETTLING
        else:
            self.code = min(self.code + step, 511) if direction else max(self.code - step, 0)
            self.set = True
            self.settle = 0
            self.phase = SETTLING


class Ftl:
    """ftl_control: the code is the accumulator plus the delta-sigma's residue, rounded down."""

    def __init__(self, s, code):
        self.s = s
        self.accumulator = code << s.fraction_bits
        self.residue = 0
        self.code = code
        self.step = s.fast_step << s.fraction_bits
        self.moved = False
        self.last_fast = False
        self.in_flight = 0
        self.reversals = 0
        self.last_heard = False
        self.held = s.hold_decisions

    @property
    def mean_code(self):
        """The accumulator in LSB, which the delta-sigma's code lines follow on average."""
        return self.accumulator / (1 << self.s.fraction_bits)

    def tick(self, reset, load, preset, set_, set_code, track, hold_start, tracking_start, freeze, valid, fast, rate,
             period_end):
        s = self.s
        bits = s.fraction_bits
        one = 1 << bits
        track_step = s.track_step << rate
        start_step = track_step if tracking_start else s.fast_step << bits
        holding = self.held != s.hold_decisions
        heard = valid and not holding
        acting = heard and self.in_flight == 0
        reversal = self.moved and fast != self.last_fast
        next_step = max(self.step >> 1, track_step) if reversal and self.step > track_step else self.step
        moving = track and acting and not freeze
        fraction = self.accumulator & (one - 1)

        if reset or load:
            self.accumulator = preset << bits
        elif set_:
            self.accumulator = set_code << bits
        elif moving and fast:
            self.accumulator = max(self.accumulator - next_step, 0)
        elif moving:
            self.accumulator = min(self.accumulator + next_step, 511 << bits)

        # delta-sigma, once per gating period, on the accumulator as it stood before this edge
        if reset or load or set_:
            self.residue = 0
        elif track and period_end and not freeze:
            self.residue = (self.residue + fraction) & (one - 1)
        self.code = min((self.accumulator + self.residue) >> bits, 511)

        if hold_start:
            self.held = 0
        elif track and valid and holding:
            self.held = (self.held + 1) & 15
        elif load:
            self.held = s.hold_decisions

        if load or not track:
            self.in_flight = 0
        elif moving and next_step >= one:
            self.in_flight = s.decision_latency
        elif self.in_flight:
            self.in_flight -= 1

        if load or not track:
            self.step = start_step
            self.moved = self.last_fast = False
        elif acting:
            self.step = next_step
            self.moved = True
            self.last_fast = fast

        # the lock monitor counts reversals of every decision heard, discarded or not
        if load or not track:
            self.last_heard = False
            self.reversals = 0
        elif heard:
            if fast != self.last_heard and self.reversals != 15:
                self.reversals += 1
            self.last_heard = fast


def search_up(tap, fine, tap_size, step):
    """A climb of `step` fine codes carried to the next tap, as search_up in dll_control."""
    rest = fine + step
    if rest > 255 and tap != 15 and tap_size:
        return tap + 1, min((rest - tap_size) & 1023, 255)
    return tap, min(rest, 255)


def half_up(tap, fine, distance, tap_size):
    """Half a DCO period up at the port's tap size, as half_up in dll_control."""
    rest = fine + distance
    for _ in range(8):
        if rest > 255 and tap != 15 and tap_size:
            rest -= tap_size
            tap += 1
    return tap, min(rest, 255)


class Dll:
    """dll_control: tap search, ALIGN's fine gear with the tap size measurement, and the TRACK gear."""

    def __init__(self, s, tap, fine):
        self.s = s
        self.preset(tap, fine)

    def preset(self, tap, fine):
        s = self.s
        self.tap, self.fine = tap, fine
        self.tap_step = s.tap_size
        self.searching = self.checked = self.last_early = False
        self.rise_seen = self.fall_seen = False
        self.rise_tap = self.rise_fine = self.rise_position = 0
        self.fall_tap = self.fall_fine = self.fall_position = 0
        self.position = 0
        self.half = 0
        self.shifts = 0
        self.lock_tap = self.lock_fine = 0
        self.jumped = False
        self.measure_pending = self.measuring = False
        self.first_tap = self.first_fine = 0
        self.step = s.align_first_step
        self.reversals = 0
        self.rail_pushes = 0
        self.averaging = False
        self.average_count = self.average_sum = self.first_sum = 0
        self.moved = self.last_up = False
        self.aligned = self.rail = False
        self.was_track = False
        self.count = self.sum = 0
        self.same_updates = 0

    def load(self, load, search, tap, fine):
        s = self.s
        if load:
            self.tap = 0 if search else tap
            self.fine = 0 if search else fine
            self.tap_step = s.tap_size
            self.rail = False
        self.searching = load and search
        # the first search window is a long one, because the tank is still pulling in from the presets
        self.jumped = load and search
        self.checked = self.rise_seen = self.fall_seen = False
        self.position = 0
        self.shifts = 0
        self.measure_pending = load and search
        self.measuring = False
        self.step = s.align_first_step
        self.reversals = 0
        self.rail_pushes = 0
        self.averaging = False
        self.moved = self.aligned = self.was_track = False
        self.count = self.sum = 0
        self.same_updates = 0

    def window_end(self, align, period_end):
        s = self.s
        if align:
            return self.count == self._length() - 1
        return period_end and self.count == s.track_periods - 1

    def _length(self):
        s = self.s
        if self.jumped:
            return s.jump_window
        return s.search_window if self.searching else s.align_window

    def at_end(self):
        return (self.tap == 0 and self.fine == 0) or (self.tap == 15 and self.fine == 255)

    # ALIGN

    def tick_align(self, vote):
        s = self.s
        total = self.sum + vote
        end = self.window_end(True, False)
        searching = self.searching
        if end:
            self.count = self.sum = 0
        else:
            # the first cycle after a move still holds an edge with the old code, and in the search and
            # after the jump the tank needs most of a window to follow
            if (self.count > self._length() - s.align_window) if (searching or self.jumped) else self.count != 0:
                self.sum = total
            self.count = (self.count + 1) & 31
        if not end:
            return
        if searching:
            self._search(total)
        else:
            self._gear(total)

    def _search(self, total):
        s = self.s
        early = total > 0
        rise = self.checked and self.last_early and not early
        fall = self.checked and not self.last_early and early
        position = self.position
        # a fall and the next rise are half a DCO period apart, two rises a whole one
        period = (position - self.rise_position) & 0xFFFF if self.rise_seen \
            else ((position - self.fall_position) & 0xFFF) << 1
        # half periods back to k = 1, the lowest turn seen at least 0.25 T above code 0
        middle = (position - s.search_step // 2) & 0xFFFF
        back_one = 4 * middle >= 3 * period
        back_two = 4 * middle >= 5 * period
        rise_seen, fall_seen = self.rise_seen, self.fall_seen
        rise_tap, rise_fine, fall_tap, fall_fine = self.rise_tap, self.rise_fine, self.fall_tap, self.fall_fine

        self.checked = True
        self.jumped = False
        self.last_early = early
        if rise and not fall_seen:
            self.rise_seen = True
            self.rise_tap, self.rise_fine, self.rise_position = self.tap, self.fine, position
        if fall:
            self.fall_seen = True
            self.fall_tap, self.fall_fine, self.fall_position = self.tap, self.fine, position

        if rise and fall_seen:
            self.searching = False
            self.half = (period >> 1) & 0xFFF
            if back_two and rise_seen:
                self.tap, self.fine = rise_tap, rise_fine
                self.jumped = True
            elif back_one:
                self.tap, self.fine = fall_tap, fall_fine
                self.jumped = True
        elif self.tap == 15 and self.fine == 255:
            self.rail = True
        else:
            self.tap, self.fine = search_up(self.tap, self.fine, s.tap_size, s.search_step)
            self.position = (position + s.search_step) & 0xFFF

    def _gear(self, total):
        s = self.s
        tap, fine, step, tap_step = self.tap, self.fine, self.step, self.tap_step
        self.jumped = False
        reversal = self.moved and total != 0 and (total > 0) != self.last_up
        next_step = step >> 1 if reversal and step > 1 else step
        gear_done = (total == 0 or reversal) and step == 1 and self.reversals == s.align_reversals - 1
        gear_rail = (total > 0 and fine == 255) or (total < 0 and fine == 0)
        fine_up = (fine + next_step - tap_step) & 511
        fine_down = (fine + tap_step - next_step) & 511
        carry = (not self.measuring and tap_step != 0
                 and ((total > 0 and tap != 15 and fine + next_step >= tap_step and fine_up <= 255)
                      or (total < 0 and tap != 0 and fine + tap_step >= next_step and fine_down <= 255)))
        measured_gear = self.measure_pending or self.measuring
        averaging = self.averaging
        point_sum = (self.average_sum + fine) & 0xFFF
        point_done = averaging and self.average_count == s.average_windows - 1
        rail_pushes = self.rail_pushes
        moving = total != 0
        reachable = (tap != 0 and fine + s.tap_size <= 255) or (tap != 15 and fine >= s.tap_size)
        shift_now = (gear_done and self.measure_pending and not averaging and not reachable and self.shifts != 2
                     and not (moving and gear_rail and carry))
        # a measuring gear still pushed past its rail once its waiting windows are over
        rail_shift = (moving and gear_rail and self.measuring and not averaging and rail_pushes >= s.rail_windows - 1
                      and self.shifts != 2)

        self.step = next_step
        if not gear_rail or not moving:
            self.rail_pushes = 0
        if (not moving or reversal) and step == 1:
            self.reversals = (self.reversals + 1) & 7
        if moving:
            self.moved = True
            self.last_up = total > 0

        if moving and gear_rail and carry:
            # a fine step past a rail continues on the neighbouring tap
            self.tap = tap + 1 if total > 0 else tap - 1
            self.fine = fine_up if total > 0 else fine_down
            self.reversals = 0
        elif moving and gear_rail and not self.measuring:
            self.rail = True
        elif moving and gear_rail and (averaging or rail_pushes < s.rail_windows - 1):
            if not averaging:
                self.rail_pushes = rail_pushes + 1
        elif rail_shift:
            # the neighbour's lock point lies past the rail, so the port's tap size is off: the measurement moves
            # half a DCO period up from the first point (below)
            self.measuring = False
            self.measure_pending = True
        elif moving and gear_rail:
            # the neighbour's lock point is out of range again: keep the first one
            self.measuring = False
            self.averaging = False
            self.aligned = True
            if self.shifts:
                self.tap, self.fine = self.lock_tap, self.lock_fine
            else:
                self.tap, self.fine = self.first_tap, self.first_fine
        elif total > 0:
            self.fine = min(fine + next_step, 255)
        elif total < 0:
            self.fine = max(fine - next_step, 0)

        if moving and gear_rail and carry:
            self.averaging = False
        elif gear_done and measured_gear and not averaging and not shift_now and not rail_shift:
            self.averaging = True
            self.average_count = 0
            self.average_sum = 0
        elif averaging:
            self.average_count = (self.average_count + 1) & 15
            self.average_sum = point_sum

        # a lock point out of both neighbours' reach is not averaged: measure half a DCO period up at once
        if shift_now or rail_shift:
            point = (self.first_tap, self.first_fine) if rail_shift else (tap, fine)
            if self.shifts == 0:
                self.lock_tap, self.lock_fine = point
            self.shifts += 1
            self.jumped = True
            self.tap, self.fine = half_up(*point, self.half, s.tap_size)
            self.step = s.align_first_step
            self.reversals = 0
            self.rail_pushes = 0
            self.moved = False

        if point_done and self.measure_pending:
            # align again one tap away, starting from the port's tap size
            self.measure_pending = False
            self.averaging = False
            self.first_tap, self.first_fine = tap, fine
            self.first_sum = point_sum
            self.step = s.align_first_step
            self.reversals = 0
            self.rail_pushes = 0
            self.moved = False
            self.rail = False
            if tap != 0 and fine + s.tap_size <= 255:
                self.measuring = True
                self.tap, self.fine = tap - 1, fine + s.tap_size
            elif tap != 15 and fine >= s.tap_size:
                self.measuring = True
                self.tap, self.fine = tap + 1, fine - s.tap_size
            elif self.shifts != 2:
                # the averaged point fell out of both neighbours' reach
                self.measure_pending = True
                if self.shifts == 0:
                    self.lock_tap, self.lock_fine = tap, fine
                self.shifts += 1
                self.jumped = True
                self.tap, self.fine = half_up(tap, fine, self.half, s.tap_size)
            elif tap != 0 and (tap == 15 or fine + s.tap_size - 255 <= s.tap_size - fine):
                # still out of reach at the port's tap size, which may be off: try the nearer neighbour from its rail
                self.measuring = True
                self.tap, self.fine = tap - 1, 255
            else:
                self.measuring = True
                self.tap, self.fine = tap + 1, 0
        elif point_done and self.measuring:
            self.aligned = True
            self.measuring = False
            self.averaging = False
            difference = abs(point_sum - self.first_sum)
            self.tap_step = ((difference + s.average_windows // 2) // s.average_windows) & 255
            if self.shifts:
                self.tap, self.fine = self.lock_tap, self.lock_fine
            elif abs(self.first_fine - 128) < abs(fine - 128):
                self.tap, self.fine = self.first_tap, self.first_fine
        elif gear_done and not measured_gear:
            self.aligned = True

    # TRACK

    def tick_track(self, vote, period_end):
        s = self.s
        was_track = self.was_track
        total = self.sum + vote
        end = self.window_end(False, period_end)
        self.was_track = True
        if not was_track:
            self.count = self.sum = 0
            self.moved = False
            self.same_updates = 0
            return False
        if not end:
            self.sum = total
            if period_end:
                self.count = (self.count + 1) & 31
            return False
        self.count = self.sum = 0

        # track gear, with a tap change at a fine rail
        if total == 0:
            self.same_updates = 0
            return True
        up = total > 0
        if self.moved and up == self.last_up:
            self.same_updates = min(self.same_updates + 1, 255)
        else:
            self.same_updates = 1
        self.moved, self.last_up = True, up
        # the larger step needs a strong sum too, so that noise at rest seldom takes it
        strong = abs(total) >= s.boost_votes
        step = s.boost_step if self.same_updates > s.boost_after and strong else 1
        tap, fine, tap_step = self.tap, self.fine, self.tap_step
        if up:
            fine_up = fine + step
            if fine_up <= 255:
                self.fine = fine_up
            elif tap != 15:
                self.tap = tap + 1
                self.fine = (255 if tap_step == 0 or fine_up < tap_step else fine_up - tap_step) & 255
            else:
                self.fine = 255
        else:
            if fine >= step:
                self.fine = fine - step
            elif tap != 0:
                self.tap = tap - 1
                down = 0 if tap_step == 0 or fine + tap_step < step else fine + tap_step - step
                self.fine = min(down, 255)
            else:
                self.fine = 0
        return True


class LockMonitor:
    """lock_monitor: the lock flag, qualified on short count windows, and the one-cycle loss of lock."""

    def __init__(self, s):
        self.s = s
        self.clear()

    def clear(self):
        self.pinned = 0
        self.count_error = 0
        self.drift = self.lowest = self.highest = 0
        self.watched = 0
        self.good_windows = 0
        self.unsteady = False
        self.loss = False
        self.locked = False
        self.dll_seen = False

    def tick(self, injecting, track, update, same_updates, dcdl_at_end, fine_at_rail, reversals, count_done, count):
        s = self.s
        if not injecting:
            self.clear()
            return
        error = max(-31, min(31, count - s.lock_window))
        total = self.count_error + error
        drift = max(-63, min(63, self.drift + error))
        lowest, highest = min(self.lowest, drift), max(self.highest, drift)
        bad = abs(total) > s.loss_count_error or abs(error) > s.loss_count_error
        step = highest - lowest > 1
        steady = self.dll_seen and same_updates <= s.steady_updates
        good = abs(error) <= 1 and not step and not self.unsteady and steady
        at_end = dcdl_at_end or fine_at_rail
        update_loss = update and (same_updates > s.loss_run_limit or (at_end and self.pinned + 1 >= s.loss_rail_updates))
        lose = track and (update_loss or (count_done and bad))
        qualified = (self.good_windows + 1 >= s.qualify_windows and self.watched + 1 >= s.qualify_span
                     and reversals >= s.lock_reversals)
        self.loss = lose
        self.dll_seen = track and (self.dll_seen or update)

        if not track:
            self.pinned = self.count_error = 0
        else:
            if update:
                self.pinned = min(self.pinned + 1, 127) if at_end else 0
            if count_done:
                self.count_error = 0 if bad else total

        if count_done:
            if track and bad or step:
                self.drift = self.lowest = self.highest = 0
                self.watched = 0
            else:
                self.drift, self.lowest, self.highest = drift, lowest, highest
                self.watched = min(self.watched + 1, s.qualify_span - 1)

        if not track or lose:
            self.good_windows = 0
            self.unsteady = False
            self.locked = False
        elif count_done:
            self.unsteady = False
            if not good:
                self.good_windows = 0
            elif self.good_windows + 1 < s.qualify_windows:
                self.good_windows += 1
            if good and qualified:
                self.locked = True
        else:
            self.unsteady = self.unsteady or not steady


class Logic:
    """ilcm_core: sequencer, counter, BAND, FINE, gating, decision split, DLL, FTL and loss of lock.

    start is the state that enable enters: BAND runs the whole sequence (start_state 0), ALIGN starts the
    DLL's fine gear at the presets (1) and TRACK starts with the FTL held for its first decisions (2).
    INJECT is the model's own: it enters INJECT at the presets and then searches taps as after FINE.
    """

    def __init__(self, settings=None, start=BAND):
        self.s = settings or Settings()
        s = self.s
        self.start = start
        self.state = RESET
        self.count = 0
        self.inj_en = False
        self.cal_fail = False
        self.rate_error = False
        self.tracking_start = False
        self.coarse = s.preset_coarse
        self.pw = s.pw_code
        self.counter = Counter(s)
        self.band = Band(s)
        self.fine_search = FineSearch(s)
        # the rate register took the port's rate before enable
        self.gating = Gating(s.gate_rate)
        self.dll = Dll(s, s.preset_tap, s.preset_dcdl)
        self.ftl = Ftl(s, s.preset_fine)
        self.monitor = LockMonitor(s)

    @property
    def fine(self):
        return self.ftl.code

    @property
    def locked(self):
        return self.monitor.locked

    @property
    def lost_lock(self):
        """The one-cycle loss of lock pulse."""
        return self.monitor.loss

    def _rate_request(self):
        # the core refuses the undefined gating code and keeps its rate
        return self.gating.rate if self.s.gate_rate == 3 else self.s.gate_rate

    @property
    def blank(self):
        return self.gating.blank

    def codes(self):
        return dict(coarse=self.coarse, fine=self.ftl.code, tap=self.dll.tap, dcdl_fine=self.dll.fine,
                    pw=self.pw, inj_en=self.inj_en)

    def _next(self, enable, setting_change, setting_waits):
        """Next state and the sequencer's strobes: load, search, realign, band_start, fine_start."""
        s = self.s
        state = self.state
        nxt, load, search, realign, band_start, fine_start = state, False, False, False, False, False
        if not enable:
            return RESET, False, False, False, False, False
        if state == RESET:
            load = True
            nxt = self.start
            band_start = nxt == BAND
        elif state == BAND:
            if self.band.done:
                nxt = FINE if s.fine_enabled else INJECT
                fine_start = s.fine_enabled
        elif state == FINE:
            if self.fine_search.done:
                nxt = INJECT
        elif state == INJECT:
            if self.count == s.inject_cycles - 1:
                load = search = True
                nxt = ALIGN
        elif state == ALIGN:
            if self.dll.rail and s.auto_relock:
                load = band_start = True
                nxt = BAND
            elif self.dll.aligned and setting_change:
                realign = True
            elif self.dll.aligned and not setting_waits:
                nxt = TRACK
        elif state == TRACK:
            if self.monitor.loss and s.auto_relock:
                load = band_start = True
                nxt = BAND
            elif setting_change:
                realign = True
                nxt = ALIGN
        return nxt, load, search, realign, band_start, fine_start

    def tick(self, enable, bb_a, bb_b, divider_phase=0.0):
        """One rising clk_half edge. divider_phase is the DCO's cycle count so far, for the frequency counter."""
        s = self.s
        bb_a, bb_b = bool(bb_a), bool(bb_b)

        # Every signal between blocks is read before any block moves, so each block sees the others'
        # registers as they stood before the edge, whatever the order of the updates below
        state = self.state
        inj_en = self.inj_en
        gating = self.gating
        rate_request = self._rate_request()
        align = state == ALIGN
        rate_hold = align and not self.dll.aligned
        pw_change = s.pw_code != self.pw
        setting_change = pw_change or gating.rate_change(rate_request, rate_hold)
        setting_waits = pw_change or rate_request != gating.rate
        nxt, load, search, realign, band_start, fine_start = self._next(enable, setting_change, setting_waits)
        idle = state == RESET
        track = state == TRACK
        band_active = state == BAND
        fine_active = state == FINE
        next_injects = nxt in (INJECT, ALIGN, TRACK)
        injection_start = next_injects and not inj_en
        start_state = {BAND: 0, ALIGN: 1, TRACK: 2}.get(self.start, 0)
        hold_start = load and idle and start_state == 2
        tracking_start = (start_state == 3) if idle else self.tracking_start

        counter, band, fine, dll, ftl = self.counter, self.band, self.fine_search, self.dll, self.ftl
        post_blank = gating.post_blank
        period_end = gating.period_end
        rate = gating.rate
        ftl_valid = post_blank
        fine_set, fine_code_set = fine.set, fine.code
        band_up, band_down = fine.band_up, fine.band_down
        count, count_done = counter.count, counter.done
        at_end, same_updates = dll.at_end(), dll.same_updates
        fine_at_rail = ftl.code in (0, 511)
        band_code, band_slow = band.code, band.slow
        count_start = band.count_start
        reversals = ftl.reversals

        # sequencer registers
        self.count = (self.count + 1) & 127 if nxt == state else 0
        self.inj_en = next_injects
        if load:
            self.tracking_start = idle and start_state == 3
        elif realign:
            self.tracking_start = True
        if nxt == RESET:
            self.cal_fail = False
        elif (state == ALIGN and dll.rail) or (state == FINE and fine.fail):
            self.cal_fail = True
        self.state = nxt

        counter.tick(count_start or fine_start or band_up or band_down or injection_start, inj_en,
                     int(divider_phase // 64))
        band.tick(band_start, count, count_done and band_active)
        fine.tick(fine_start, band_slow, ftl.code, self.coarse == 0, self.coarse == 31, bb_a, bb_b, s.fine_bound,
                  count, count_done and fine_active)

        # decision split: the DLL votes +1 for each b = 1 and skips the post-blank bb_a, which goes to the FTL
        vote = (0 if post_blank else (1 if bb_a else -1)) + (1 if bb_b else -1)
        update = False
        if idle and not load:
            dll.preset(s.preset_tap, s.preset_dcdl)
        elif load or realign:
            dll.load(load, search, s.preset_tap, s.preset_dcdl)
        elif state == ALIGN:
            if not dll.rail and not dll.aligned:
                dll.tick_align(vote)
        elif track:
            update = dll.tick_track(vote, period_end)

        ftl.tick(idle, load and not search, s.preset_fine, fine_set, fine_code_set, track, hold_start, tracking_start,
                 False, ftl_valid, bb_a, rate, period_end)

        self.monitor.tick(inj_en, track, update, same_updates, at_end, fine_at_rail, reversals, count_done, count)
        gating.tick(inj_en, injection_start, s.start_phase, rate_request, rate_hold)

        # coarse and pulse-width registers
        if idle and not load or load and not search:
            self.coarse = s.preset_coarse
        elif band_active:
            self.coarse = band_code
        elif fine_active and band_up:
            self.coarse = (self.coarse - 1) & 31
        elif fine_active and band_down:
            self.coarse = (self.coarse + 1) & 31
        # a pulse width written during ALIGN waits for a realignment
        if not align or realign:
            self.pw = s.pw_code
        self.rate_error = s.gate_rate == 3
