def gray_to_binary(gray):
    binary = gray
    shift = gray >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return binary


def binary_to_gray(binary):
    return binary ^ (binary >> 1)


def bits_to_int(bits):
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"not a bit: {bit!r}")
        value = (value << 1) | bit
    return value


def logic_level(volts, supply):
    # a level between 20 and 80 % of the supply is no valid output
    if volts > 0.8 * supply:
        return 1
    if volts < 0.2 * supply:
        return 0
    raise ValueError(f"{volts} V is no logic level at {supply} V")
