PERIOD = 127

# NAMED SEEDS
# The aggressor and read seeds are the victim's register state 42, 85 and 21 bits on, so every
# pattern sits a fixed, well-separated phase away from the victim's.
VICTIM_SEED = 0x7F
AGGRESSOR_A_SEED = 0x33
AGGRESSOR_B_SEED = 0x5B
DRAM_READ_SEED = 0x05


def prbs7(count, seed):
    """Return count bits of x^7 + x^6 + 1 (Fibonacci form), each the new feedback bit."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit value, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def words(bits):
    """Pack bits into 8-bit words, the first bit on the pin in bit 0."""
    if len(bits) % 8:
        raise ValueError(f"{len(bits)} bits do not fill whole 8-bit words")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return [sum(bit << index for index, bit in enumerate(bits[start:start + 8]))
            for start in range(0, len(bits), 8)]


def bits_of(word_list):
    """Unpack 8-bit words into bits, bit 0 of each word first."""
    if any(not 0 <= word < 256 for word in word_list):
        raise ValueError("words must lie in 0 to 255")
    return [(word >> index) & 1 for word in word_list for index in range(8)]
