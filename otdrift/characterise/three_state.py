"""Three-state output runs"""
from ..cells import DISABLE, ENABLE
from ..spice import SpiceError
from .bench import (DISABLE_SHARE, FLOAT_SHARE, FORCE_SIEMENS, START, TAIL_HOLD, TAIL_STEPS,
                    EdgeResult, net, settled)


def three_state_run(bench, arc, states, slew, half, step, where, force_on):
    """One transient with two edges of the related pin that each leave the
    output driven, in the output's rising state first. Between them the
    related pin moves back, the side pins move to the second state, and the
    force's level moves from the low to the high rail. force_on gives the
    force's conductance from the two edge times and the time at which the
    second level is in place. Returns the edge times, the end and the ramp
    length."""
    to_level = 1 if arc.sense == "positive_unate" else 0
    rise_state, fall_state = (dict(state) for state in states)
    edge, length = bench.ramp(slew, bool(to_level))
    back, _ = bench.ramp(slew, not to_level)
    quick = min(length, slew)

    t_first = START
    t_back = t_first + length + half
    t_side = t_back + length
    t_ready = t_side + 2 * quick
    t_second = t_ready + half
    t_end = t_second + length + half
    wave = [(0.0, bench.vdd * (1 - to_level))] + [(t_first + t, v) for t, v in edge] + \
        [(t_back + t, v) for t, v in back] + [(t_second + t, v) for t, v in edge]
    bench.set_pwl(arc.related, wave)
    for pin in set(rise_state) | set(fall_state):
        first, second = (bench.vdd * levels.get(pin, 0) for levels in (rise_state, fall_state))
        bench.set_pwl(pin, [(0.0, first), (t_side, first), (t_side + quick, second),
                            (t_end + 1.0, second)])
    bench.set_force(arc.output, force_on(t_first, t_ready, t_second),
                    [(0.0, 0.0), (t_side + quick, 0.0), (t_ready, bench.vdd),
                     (t_end + 1.0, bench.vdd)])
    bench.last_step = bench.session.tran(step, t_end, where)
    bench.runs += 1
    return t_first, t_second, t_end, length


def enable_pair(bench, arc, states, slew, load, half, step):
    """Output rise then fall, each enabled from the opposite rail, at which a
    force holds the output until a quarter of START before the edge."""
    where = bench.where(arc.name, f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    bench.set_loads(arc.output, load)
    lead = START / 4

    def force_on(t_first, t_ready, t_second):
        return [(0.0, FORCE_SIEMENS), (t_first - 2 * lead, FORCE_SIEMENS),
                (t_first - lead, 0.0), (t_ready, 0.0), (t_ready + lead, FORCE_SIEMENS),
                (t_second - 2 * lead, FORCE_SIEMENS), (t_second - lead, 0.0),
                (t_second + 1.0, 0.0)]

    t_first, t_second, t_end, length = three_state_run(
        bench, arc, states, slew, half, step, where, force_on)
    output = net(arc.output)
    ends = ((t_first + length + half, True), (t_end, False))
    for at, rising in ends:
        value = bench.run_commands("settle.sp", where, output=output,
                                   at=f"{at - 1e-13:.10e}")["level"]
        if not settled(value, bench.vdd if rising else 0.0, bench.vdd):
            bench.session.destroy_plots()
            return None
    in_edge = "fall" if arc.sense == "negative_unate" else "rise"
    results = []
    for start, rising in ((t_first, True), (t_second, False)):
        edge = "rise" if rising else "fall"
        low = bench.header.pct(f"slew_lower_threshold_pct_{edge}") * bench.vdd
        high = bench.header.pct(f"slew_upper_threshold_pct_{edge}") * bench.vdd
        values = bench.run_commands(
            "delay.sp", where, input=net(arc.related), output=output,
            input_threshold=bench.header.pct(f"input_threshold_pct_{in_edge}") * bench.vdd,
            output_threshold=bench.header.pct(f"output_threshold_pct_{edge}") * bench.vdd,
            input_edge=in_edge, output_edge=edge, start=f"{start:.10e}",
            slew_from=low if rising else high, slew_to=high if rising else low)
        results.append(EdgeResult(values["delay"], values["transition"] / bench.header.derate,
                                  0.0, rising))
    bench.session.destroy_plots()
    return results


def disable_pair(bench, arc, states, slew, half, step):
    """Disable of the high output, then of the low one, each with the output
    held at the opposite rail by the force. The delay runs from the input
    threshold until the current through the force falls to a tenth of its
    enabled value for the last time in the window, and the transition from
    the last time that it falls to nine tenths. The current can cross a
    tenth more than once, because the gate nodes couple into the output
    stack until the input ramp ends, and the first crossing then jumps
    with the slew. The first edge is Liberty's fall (1 to Z), the second
    its rise (0 to Z)."""
    where = bench.where(arc.name, f"slew {slew * 1e12:.4g} ps")
    bench.clear_loads()

    def force_on(t_first, t_ready, t_second):
        return [(0.0, FORCE_SIEMENS), (t_second + 1.0, FORCE_SIEMENS)]

    t_first, t_second, t_end, length = three_state_run(
        bench, arc, states, slew, half, step, where, force_on)
    pin = arc.output.lower()
    in_edge = "fall" if arc.sense == "negative_unate" else "rise"
    results = []
    for start, stop, rising in ((t_first, t_first + length + half, False),
                                (t_second, t_end, True)):
        enabled = bench.run_commands("current.sp", where, pin=pin,
                                     at=f"{start:.10e}")["current"]
        left = bench.run_commands("current.sp", where, pin=pin,
                                  at=f"{stop - 1e-13:.10e}")["current"]
        # the high output pushes current into the force at the low rail
        if (enabled > 0) == rising or enabled == 0:
            raise SpiceError(f"{where}: {enabled:.4g} A through the force before the "
                             f"{'second' if rising else 'first'} disable, where the cell "
                             f"should drive {arc.output} {'low' if rising else 'high'} "
                             "against it")
        if abs(left) > FLOAT_SHARE * abs(enabled):
            bench.session.destroy_plots()
            return None
        current_edge = "fall" if enabled > 0 else "rise"
        values = bench.run_commands(
            "disable.sp", where, input=net(arc.related), pin=pin,
            input_threshold=bench.header.pct(f"input_threshold_pct_{in_edge}") * bench.vdd,
            input_edge=in_edge, current_edge=current_edge, start=f"{start:.10e}",
            stop=f"{stop:.10e}", tenth=f"{DISABLE_SHARE * enabled:.6e}",
            nine_tenths=f"{(1 - DISABLE_SHARE) * enabled:.6e}")
        values["delay"] = values["tenth_time"] - values["input_time"]
        values["transition"] = values["tenth_time"] - values["nine_tenths_time"]
        results.append(EdgeResult(values["delay"], values["transition"], 0.0, rising))
    bench.session.destroy_plots()
    return results


def edge_energies(bench, arc, states, slew, load, half, step, leakage, disable=True):
    """The energy of every edge of an enable arc's related pin with the output
    free, from one run whose edges are each held until the supply current is
    back at the leakage. The force holds the output low until a quarter of
    START before the first enable, and the enabled driver raises it. The
    disable follows from that settled state. The force then takes the output
    high again, the side pins move to the falling state, and the force lets
    go a quarter of START before the second enable and its disable. leakage
    is keyed by sorted input levels. Returns {ENABLE: {rising: energy},
    DISABLE: {rising: energy}} by Liberty's edge of each arc, so the disable
    of the high output is a fall. With disable False the run ends after the
    second enable, and the first disable is neither measured nor held to the
    leakage, because a floating output drifts for tens of milliseconds on a
    heavy load."""
    where = bench.where(arc.name, f"energy, slew {slew * 1e12:.4g} ps, "
                        f"load {load * 1e15:.4g} fF")
    enabled = 1 if arc.sense == "positive_unate" else 0
    rise_state, fall_state = (dict(state) for state in states)
    enable, length = bench.ramp(slew, bool(enabled))
    release, _ = bench.ramp(slew, not enabled)
    quick = min(length, slew)
    lead = START / 4

    def leak(state, on):
        levels = dict(state, **{arc.related: enabled if on else 1 - enabled})
        return leakage[tuple(sorted(levels.items()))]

    def run(hold):
        gap = length + half + hold
        t_rise = START
        t_release_high = t_rise + gap
        t_take = t_release_high + gap
        t_side = t_take + 2 * lead
        t_fall = t_side + quick + half + hold
        t_release_low = t_fall + gap
        t_end = t_release_low + gap if disable else t_release_low
        edges = [(t_rise, enable), (t_release_high, release), (t_fall, enable)]
        if disable:
            edges.append((t_release_low, release))

        # A flat point of the related pin opens each disable window, because
        # after a long step ngspice enters an edge in steps of a tenth of the
        # way to its next breakpoint (250 ps into a 1.5 ns ramp), and that put
        # the 1 to Z energy at 1.5 ns 0.18 fJ (7%) high. The force's corners do
        # the same before each enable.
        wave = [(0.0, bench.vdd * (1 - enabled))]
        for at, edge in edges:
            if edge is release:
                wave.append((at - lead, edge[0][1]))
            wave += [(at + t, v) for t, v in edge]
        bench.set_pwl(arc.related, wave)
        for pin in set(rise_state) | set(fall_state):
            first, second = (bench.vdd * levels.get(pin, 0) for levels in (rise_state, fall_state))
            bench.set_pwl(pin, [(0.0, first), (t_side, first), (t_side + quick, second),
                                (t_end + 1.0, second)])

        # hold the output low before the first enable and high before the second
        bench.set_force(arc.output,
                        [(0.0, FORCE_SIEMENS), (t_rise - 2 * lead, FORCE_SIEMENS),
                         (t_rise - lead, 0.0), (t_take, 0.0), (t_take + lead, FORCE_SIEMENS),
                         (t_fall - 2 * lead, FORCE_SIEMENS), (t_fall - lead, 0.0),
                         (t_end + 1.0, 0.0)],
                        [(0.0, 0.0), (t_release_high, 0.0), (t_release_high + quick, bench.vdd),
                         (t_end + 1.0, bench.vdd)])

        # ngspice's least step and its breakpoint spacing are 1e-11 and 5e-5 of the
        # longest step, and from an 8 ms hold on the force's corners stopped runs
        # with "Timestep too small", so the longest step stays that of the first hold
        bench.set_loads(arc.output, load)
        bench.session.tran(step, t_end, where, longest=TAIL_HOLD / TAIL_STEPS)
        bench.runs += 1
        windows = [((ENABLE, True), t_rise - lead, t_release_high - lead,
                    leak(rise_state, True), load),
                   ((ENABLE, False), t_fall - lead, t_release_low - lead if disable else t_end,
                    leak(fall_state, True), 0.0)]
        if disable:
            windows += [((DISABLE, False), t_release_high - lead, t_take,
                         leak(rise_state, False), 0.0),
                        ((DISABLE, True), t_release_low - lead, t_end, leak(fall_state, False),
                         0.0)]
        return windows

    found = {ENABLE: {}, DISABLE: {}}
    for (kind, rising), energy in bench.held_energies(where, run).items():
        found[kind][rising] = energy
    return found


def force_current(bench, output, levels, forced):
    """DC current into the force with the inputs at levels and the output
    held at forced (0 or 1)."""
    where = bench.where(f"{output} force", " ".join(f"{p}={v}" for p, v in sorted(levels.items()))
                        + f", {output} held at {forced}")
    for pin, level in levels.items():
        bench.set_level(pin, level)
    level = bench.vdd if forced else 0.0
    bench.set_force(output, [(0.0, FORCE_SIEMENS), (1.0, FORCE_SIEMENS)],
                    [(0.0, level), (1.0, level)])
    value = bench.run_commands("force_op.sp", where, pin=output.lower())[
        f"i(v_sense_{output.lower()})"]
    bench.session.destroy_plots()
    return value


def output_charge(bench, output, levels, slew, half, step):
    """Charge into a floating output while the force ramps it up and down,
    and over each whole settled edge, keyed by edge."""
    where = bench.where(f"{output} capacitance", f"slew {slew * 1e12:.4g} ps")
    for pin, level in levels.items():
        bench.set_level(pin, level)
    bench.clear_loads()
    rise_points, length = bench.ramp(slew, True)
    fall_points, _ = bench.ramp(slew, False)
    t_rise = START
    t_fall = t_rise + length + half
    t_end = t_fall + length + half
    bench.set_force(output, [(0.0, FORCE_SIEMENS), (1.0, FORCE_SIEMENS)],
                    [(0.0, 0.0)] + [(t_rise + t, v) for t, v in rise_points]
                    + [(t_fall + t, v) for t, v in fall_points] + [(t_end + 1.0, 0.0)])
    bench.last_step = bench.session.tran(step, t_end, where)
    bench.runs += 1
    lead = START / 4
    charges = {}
    for name, start, stop in (("rise", t_rise - lead, t_rise + length),
                              ("fall", t_fall - lead, t_fall + length),
                              ("rise_whole", 0.0, t_fall - lead),
                              ("fall_whole", t_fall - lead, t_end)):
        charges[name] = bench.run_commands("zcap.sp", where, pin=output.lower(),
                                           start=f"{start:.10e}", stop=f"{stop:.10e}")[
                                               "pin_charge"]
    bench.session.destroy_plots()
    return charges
