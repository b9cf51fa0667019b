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
