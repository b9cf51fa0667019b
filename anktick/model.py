import numpy as np

STAGES = 32
LSB_PS = 15.625


def thresholds(stage_lsb_ps, offsets_ps):
    """Stop time at which each arbiter turns: the first k stage LSBs plus the offset of arbiter k."""
    stage_lsb_ps = np.asarray(stage_lsb_ps, dtype=float)
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    if stage_lsb_ps.shape != (STAGES,) or offsets_ps.shape != (STAGES,):
        raise ValueError(f"need {STAGES} stage LSBs and {STAGES} offsets")
    if not (np.all(np.isfinite(stage_lsb_ps)) and np.all(np.isfinite(offsets_ps))):
        raise ValueError("stage LSBs and offsets must be numbers")
    return np.cumsum(stage_lsb_ps) + offsets_ps


def accumulated_jitter(count, cell_jitter_ps, arbiter_jitter_ps, rng):
    """Jitter that each hit carries to every tap, one row a hit.
    A hit passes k cells of each line by tap k, so the jitter at tap k is a random walk of both
    lines' cells plus the arbiter's own, which does not accumulate."""
    slow = rng.normal(0.0, cell_jitter_ps, (count, STAGES))
    fast = rng.normal(0.0, cell_jitter_ps, (count, STAGES))
    arbiter = rng.normal(0.0, arbiter_jitter_ps, (count, STAGES))
    return np.cumsum(fast - slow, axis=1) + arbiter


def thermometer(stops_ps, levels_ps, jitter_ps):
    """T[k] for each stop: 1 where the stop plus its jitter at tap k passes threshold k."""
    stops_ps = np.asarray(stops_ps, dtype=float)[:, None]
    return (stops_ps + jitter_ps > levels_ps[None, :]).astype(np.int8)


def codes(stops_ps, levels_ps, cell_jitter_ps, arbiter_jitter_ps, rng):
    """Raw codes, the number of taps at which START led."""
    jitter = accumulated_jitter(len(stops_ps), cell_jitter_ps, arbiter_jitter_ps, rng)
    return thermometer(stops_ps, levels_ps, jitter).sum(axis=1)


def encode(bits):
    """CODE and OVER from one thermometer T[1..32] as the encoder makes them: each bit is the
    majority of itself and its neighbours, with a one below T[1] and a zero above T[32],
    and the ones are counted."""
    bits = np.asarray(bits, dtype=int)
    if bits.shape != (STAGES,) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"a thermometer is {STAGES} bits of 0 or 1")
    padded = np.concatenate(([1], bits, [0]))
    filtered = (padded[:-2] + padded[1:-1] + padded[2:]) >= 2
    count = int(filtered.sum())
    return count % STAGES, count // STAGES


def write_vectors(path, count, seed, bubble_sigma_lsb=0.4):
    """Encoder test vectors: thermometers of the model for uniformly random stops from before
    START to past full scale, with thresholds spread so that bubbles occur, and the expected
    CODE and OVER. One line a vector: T[32:1] as 32 bits, CODE in decimal, OVER."""
    rng = np.random.default_rng(seed)
    levels = np.arange(1, STAGES + 1) * LSB_PS + rng.normal(0.0, bubble_sigma_lsb * LSB_PS, STAGES)
    stops = rng.uniform(-2 * LSB_PS, (STAGES + 2) * LSB_PS, count)
    jitter = accumulated_jitter(count, 0.05 * LSB_PS, 0.2 * LSB_PS, rng)
    vectors = thermometer(stops, levels, jitter)
    bubbles = 0
    with open(path, "w") as out:
        for bits in vectors:
            code, over = encode(bits)
            bubbles += int(np.any(np.diff(bits) > 0))
            out.write("".join(str(bit) for bit in bits[::-1]) + f" {code} {over}\n")
    return bubbles


def code_density(levels_ps, cell_jitter_ps, arbiter_jitter_ps, hits_per_code, seed):
    """Hits of every code 0 to 32 for uniformly random stops from two LSB before the first threshold
    to two LSB past the last, hits_per_code being the mean hits of a code one LSB wide."""
    levels_ps = np.asarray(levels_ps, dtype=float)
    rng = np.random.default_rng(seed)
    low = levels_ps[0] - 2 * LSB_PS
    high = levels_ps[-1] + 2 * LSB_PS
    count = int(round(hits_per_code * (high - low) / LSB_PS))
    stops = rng.uniform(low, high, count)
    return np.bincount(codes(stops, levels_ps, cell_jitter_ps, arbiter_jitter_ps, rng), minlength=STAGES + 1)


def dnl(hits):
    """DNL of the inner codes 1 to 31, each code's hits against their mean; codes 0 and 32 are open."""
    hits = np.asarray(hits, dtype=float)
    if hits.shape != (STAGES + 1,) or np.any(hits < 0) or not np.all(np.isfinite(hits)):
        raise ValueError(f"a code density is {STAGES + 1} counts")
    inner = hits[1:STAGES]
    if inner.sum() == 0:
        raise ValueError("no hit in the inner codes")
    return inner / inner.mean() - 1


def inl(hits):
    """End-point INL at the 32 code thresholds, against the line through the first and the last."""
    return np.concatenate(([0.0], np.cumsum(dnl(hits))))


def full_scale_jitter_ps(slow_odd_ps, slow_even_ps, fast_odd_ps, fast_even_ps, arbiter_ps):
    """Jitter at tap 32: the hit has passed 16 odd and 16 even cells of each line, plus one arbiter."""
    cells = (STAGES // 2) * (slow_odd_ps**2 + slow_even_ps**2 + fast_odd_ps**2 + fast_even_ps**2)
    return float(np.sqrt(cells + arbiter_ps**2))


def parity_levels(lsb_odd_ps, lsb_even_ps, offset_odd_ps, offset_even_ps):
    """Thresholds of an array whose stages and arbiters of one parity are all alike."""
    odd = np.arange(1, STAGES + 1) % 2 == 1
    return thresholds(np.where(odd, lsb_odd_ps, lsb_even_ps), np.where(odd, offset_odd_ps, offset_even_ps))


def transfer_error_lsb(levels_ps, reference_levels_ps):
    """Largest distance between two transfers, threshold by threshold, in LSB."""
    levels_ps = np.asarray(levels_ps, dtype=float)
    reference_levels_ps = np.asarray(reference_levels_ps, dtype=float)
    if levels_ps.shape != (STAGES,) or reference_levels_ps.shape != (STAGES,):
        raise ValueError(f"a transfer is {STAGES} thresholds")
    return float(np.max(np.abs(levels_ps - reference_levels_ps)) / LSB_PS)


def worst(values):
    """Largest magnitude of a set of errors, of either sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no errors to judge")
    return float(np.max(np.abs(values)))
