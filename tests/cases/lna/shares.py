import math

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
TOLERANCE = 1e-6  # of the total output noise power

TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
PREFIX = "onoise_"


class ShareError(Exception):
    pass


def contributions(names):
    """Each noisy element's total vector with the indices of its generator parts.

    A vector is a generator part when its name is another vector's name with a suffix
    after an underscore; the longest such vector is its element.
    """
    noise = [k for k, name in enumerate(names) if name.startswith(PREFIX) and name != TOTAL]
    if not noise:
        raise ShareError("no per-device noise vectors (run noise with ptspersum)")
    unique = {names[k] for k in noise}
    owner = {}
    for k in noise:
        name = names[k]
        parents = [other for other in unique if other != name and name.startswith(other + "_")]
        if parents:
            owner[k] = max(parents, key=len)

    totals = [k for k in noise if k not in owner]
    if len({names[k] for k in totals}) != len(totals):
        raise ShareError("an element's total vector appears twice")
    by_name = {names[k]: k for k in totals}
    parts = {k: [] for k in totals}
    for k, parent in owner.items():
        if parent not in by_name:
            raise ShareError(f"{names[k]}: its element {parent} is itself a generator part")
        parts[by_name[parent]].append(k)
    return [(k, sorted(parts[k])) for k in totals]


def device_of(vector_name, top):
    """The instance of the top cell that holds an element, or the bench element itself."""
    path = vector_name[len(PREFIX):]
    fields = path.split(".")
    if len(fields) >= 3 and fields[1] == top:
        instance = fields[2]
        return instance[1:].upper() if instance.startswith("x") else instance.upper()
    if len(fields) == 1:
        return path.capitalize()
    raise ShareError(f"{vector_name}: neither in {top} nor a bench element")


def noise_factor_290(plot, source="onoise_rsource", source_ohm=50.0):
    """The noise bench's F referred to 290 K, at every frequency of the plot."""
    total = [v * v for v in plot.vector(TOTAL)]
    referred = [v * v for v in plot.vector(INPUT)]
    share = [v * v for v in plot.vector(source)]
    factors = []
    for t, r, s in zip(total, referred, share):
        if t <= 0 or r <= 0 or s <= 0:
            raise ShareError("a zero total, input-referred or source noise")
        kelvin = s / (4 * BOLTZMANN * source_ohm * t / r)
        factors.append(1 + (t / s - 1) * kelvin / REFERENCE_KELVIN)
    return factors


def worst_index(values):
    """Index of the greatest value, the first one where two are equal."""
    if not values:
        raise ShareError("no values to pick from")
    best = 0
    for k, value in enumerate(values):
        if not math.isfinite(value):
            raise ShareError(f"value {k} is not finite")
        if value > values[best]:
            best = k
    return best


def nearest_index(frequencies, target_hz):
    """Index of the grid frequency nearest the target on a log scale."""
    if not frequencies or target_hz <= 0 or min(frequencies) <= 0:
        raise ShareError("no positive frequencies")
    distances = [abs(math.log(f / target_hz)) for f in frequencies]
    return distances.index(min(distances))


def device_shares(plot, point, top="xlna"):
    """Each device's share of the total output noise power at one point of the sweep.

    A device's power is the sum of its generator parts, each counted once, or its own
    vector where it has no parts. Both sums are checked against the totals ngspice gives.
    """
    total = plot.values[plot.index(TOTAL)][point] ** 2
    if total <= 0:
        raise ShareError(f"no output noise at point {point}")
    shares = {}
    element_sum = 0.0
    for k, parts in contributions(plot.names):
        own = plot.values[k][point] ** 2
        power = sum(plot.values[g][point] ** 2 for g in parts) if parts else own
        if abs(power - own) > TOLERANCE * total:
            raise ShareError(
                f"{plot.names[k]}: generator parts give {power:.6e}, its total {own:.6e}"
            )
        device = device_of(plot.names[k], top)
        shares[device] = shares.get(device, 0.0) + power / total
        element_sum += power
    if abs(element_sum - total) > TOLERANCE * total:
        raise ShareError(
            f"the devices give {element_sum:.6e} of {total:.6e} V^2/Hz at point {point}"
        )
    return shares


def generator_shares(plot, point, device, top="xlna"):
    """One device's generator parts by name, as shares of the total output noise power."""
    total = plot.values[plot.index(TOTAL)][point] ** 2
    shares = {}
    for k, parts in contributions(plot.names):
        if device_of(plot.names[k], top) != device:
            continue
        for g in parts:
            generator = plot.names[g][len(plot.names[k]) + 1:]
            shares[generator] = shares.get(generator, 0.0) + plot.values[g][point] ** 2 / total
    if not shares:
        raise ShareError(f"{device}: no generator parts")
    return shares
