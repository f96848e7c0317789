from dataclasses import dataclass

MISS = "miss"
ERROR = "error"


@dataclass(frozen=True)
class Arc:
    input: str
    side: str
    edge: str
    output: str
    output_edge: str
    delay_ps: float

    def describe(self):
        return f"{self.input} {self.edge} with {self.side} to {self.output} {self.output_edge}"


def edge(rises):
    return "rise" if rises else "fall"


def arcs(results):
    return [Arc(r.transition.pin, r.transition.side_text(), edge(r.transition.rises), output, edge(rises), delay)
            for r in results for output, rises, delay in r.delays]


def worst_arc(found):
    """The slowest arc; of equal delays, the first."""
    if not found:
        raise ValueError("no arc to choose from")
    worst = found[0]
    for arc in found[1:]:
        if arc.delay_ps > worst.delay_ps:
            worst = arc
    return worst


def mean(values):
    return sum(values) / len(values)


def capacitance(results, pin, rises, vdd):
    """Mean charge from the driver over the pin's edges of one direction, over VDD, in fF."""
    chosen = [r for r in results if r.transition.pin == pin and r.transition.rises == rises]
    if any(r.missed for r in chosen):
        return MISS
    return round(mean([abs(r.input_charge_fc) for r in chosen]) / vdd, 4)


def transition_record(result):
    t = result.transition
    return {"input": t.pin, "side": t.side_text(), "edge": edge(t.rises),
            "input_charge_fc": round(result.input_charge_fc, 4),
            "supply_charge_fc": round(result.supply_charge_fc, 4),
            "rising_load_charge_fc": {output: round(charge, 4) for output, charge in result.rising_loads.items()},
            "energy_fj": round(result.energy_fj, 4),
            "delays_ps": {f"{output} {edge(rises)}": round(delay, 2) for output, rises, delay in result.delays},
            "missed": result.missed}


def leakage(states):
    """The mean supply power in pW over the input states."""
    return round(mean(list(states.values())), 4)


def cell_figures(cell, corner, results, misses, area, states, state_misses=()):
    """The figures of one cell at one corner; a figure that rests on a missed transition or state reads 'miss'.

    states holds the supply power in pW of each input state, and state_misses the outputs off their rails there.
    """
    vdd = corner.vdd
    missed = any(r.missed for r in results)
    found = arcs(results)
    worst = None if missed else worst_arc(found)
    rising = [charge for r in results for charge in r.rising_loads.values()]
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": vdd,
        "area_um2": area,
        "inputs": cell.inputs,
        "outputs": list(cell.outputs),
        "capacitance_ff": {pin: {"rise": capacitance(results, pin, True, vdd),
                                 "fall": capacitance(results, pin, False, vdd)} for pin in cell.inputs},
        "worst_delay_ps": MISS if missed else round(worst.delay_ps, 2),
        "worst_arc": MISS if missed else worst.describe(),
        "energy_fj": MISS if missed else round(mean([r.energy_fj for r in results]), 4),
        "load_cv2_fj": MISS if missed or not rising else round(vdd * mean(rising), 4),
        "leakage_pw": MISS if state_misses else leakage(states),
        "leakage_states_pw": {state: round(power, 4) for state, power in states.items()},
        "transition_count": len(results),
        "arc_count": len(found),
        "transitions": [transition_record(r) for r in results],
        "misses": [m.record() for m in [*misses, *state_misses]],
    }


def largest_capacitance(figures):
    values = [value for pin in figures["capacitance_ff"].values() for value in pin.values()]
    if any(not isinstance(value, float) for value in values):
        return MISS
    return max(values)


def resistance(figures, edge):
    """The largest output resistance in kohm for the edge, over every output; 'error' where none was read."""
    found = figures.get("drive_kohm", ERROR)
    if not isinstance(found, dict):
        return found
    values = [value for name, value in found.items() if name.endswith(" " + edge)]
    return max(values) if values else ERROR


RATIOS = (("area", lambda f: f["area_um2"]),
          ("worst_delay", lambda f: f["worst_delay_ps"]),
          ("energy", lambda f: f["energy_fj"]),
          ("largest_capacitance", largest_capacitance),
          ("leakage", lambda f: f["leakage_pw"]),
          ("fall_resistance", lambda f: resistance(f, "fall")),
          ("rise_resistance", lambda f: resistance(f, "rise")))


def ratios(ours, kit):
    """Ours over the kit's for each figure; a figure missing on either side reads as its reason."""
    found = {}
    for name, read in RATIOS:
        top, bottom = read(ours), read(kit)
        if isinstance(top, (int, float)) and isinstance(bottom, (int, float)):
            found[name] = round(top / bottom, 4)
        else:
            found[name] = top if not isinstance(top, (int, float)) else bottom
    return found
