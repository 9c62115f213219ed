import numpy as np

ORDER = 7
PERIOD = 2 ** ORDER - 1


def prbs7(length, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits; the seed's bit 6 is sent first, then bits 5 to 0."""
    if not 0 < seed < 2 ** ORDER:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    if length < 0:
        raise ValueError(f"length must not be negative, got {length}")
    bits = np.zeros(max(length, ORDER), dtype=np.uint8)
    bits[:ORDER] = [(seed >> (ORDER - 1 - k)) & 1 for k in range(ORDER)]
    for n in range(ORDER, length):
        bits[n] = bits[n - 6] ^ bits[n - 7]
    return bits[:length]


def self_sync_reference(received):
    """Expected bits for a received stream, seeded from its first seven bits."""
    received = np.asarray(received)
    if received.ndim != 1 or received.size < ORDER:
        raise ValueError(f"need at least {ORDER} received bits in a 1-D array")
    if not np.all((received == 0) | (received == 1)):
        raise ValueError("received bits must be 0 or 1")
    seed = int("".join(str(int(bit)) for bit in received[:ORDER]), 2)
    if seed == 0:
        raise ValueError("seven zeros cannot seed PRBS7")
    return prbs7(received.size, seed)


def count_errors(received):
    """Bit errors after the first seven bits, against the self-synchronised reference."""
    expected = self_sync_reference(received)
    return int(np.count_nonzero(np.asarray(received)[ORDER:] != expected[ORDER:]))
