"""Error count and vertical margin of the lane from the words of rx_core."""

from collections.abc import Mapping

import numpy as np

WORD_BITS = 16
PERIOD = 127
MV_PER_UNIT = 10 / 64


def _bit_array(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _pattern(sent, period):
    sent = _bit_array(sent, "sent")
    if sent.size < period:
        raise ValueError(f"sent holds {sent.size} bits, less than one period of {period}")
    if np.any(sent[period:] != sent[:-period]):
        raise ValueError(f"sent is not periodic in {period}")
    return sent[:period]


def align(sent, received, period=PERIOD):
    """Offset o at which received[i] best matches sent[(i + o) % period].

    `sent` must repeat with `period`, so that o in 0..period-1 covers every latency. Ties go
    to the smallest offset. Polarity is not searched, so an inverted lane counts about half of
    its bits as errors.
    """
    pattern = _pattern(sent, period)
    received = _bit_array(received, "received")
    index = (np.arange(received.size)[None, :] + np.arange(period)[:, None]) % period
    mismatches = np.count_nonzero(pattern[index] != received[None, :], axis=1)
    return int(np.argmin(mismatches))


def _field(record, name):
    if isinstance(record, Mapping):
        if name not in record:
            raise ValueError(f"word record has no {name}")
        return record[name]
    if not hasattr(record, name):
        raise ValueError(f"word record has no {name}")
    return getattr(record, name)


def _integer(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what} is not an integer: {value!r}")
    return int(value)


def _unpack(words):
    bits, samples = [], []
    for number, record in enumerate(words):
        data = _integer(_field(record, "data"), f"data of word {number}")
        if not 0 <= data < 1 << WORD_BITS:
            raise ValueError(f"data of word {number} is not a 16-bit value: {data}")
        try:
            values = list(_field(record, "y"))
        except TypeError as error:
            raise ValueError(f"y of word {number} is not a sequence") from error
        if len(values) != WORD_BITS:
            raise ValueError(f"word {number} holds {len(values)} samples, not {WORD_BITS}")
        values = [_integer(value, f"y of word {number}") for value in values]

        # data bit k is the decision on y[k], oldest first
        for position, value in enumerate(values):
            bit = (data >> position) & 1
            if bit != int(value >= 0):
                raise ValueError(f"word {number} bit {position} = {bit} disagrees with y = {value}")
            bits.append(bit)
            samples.append(value)
    return np.array(bits, dtype=int), np.array(samples, dtype=int)


def lane_figures(words, sent_bits, settle_words, period=PERIOD, skip=0):
    """Errors, bits compared and worst-bit vertical margin of a lane run.

    Each word record has `data` (16 bits, oldest in bit 0, even bits from sub-ADC A) and `y`
    (the 16 equalised samples in logic units, oldest first). The first `settle_words` are
    dropped, and so are the first `skip` samples of the words left; the rest are aligned once
    against the transmitted PRBS, so a stuck receiver counts errors. The margin is the least of s*y*10/64 in mV over the compared bits, with
    s = +1 for a sent 1 and -1 for a sent 0, and it is negative when a bit is wrong.
    """
    if isinstance(settle_words, bool) or not isinstance(settle_words, (int, np.integer)):
        raise ValueError("settle_words must be an integer")
    if settle_words < 0:
        raise ValueError("settle_words must not be negative")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or not 0 <= skip < WORD_BITS:
        raise ValueError(f"skip must be an integer in 0..{WORD_BITS - 1}")
    if words is None:
        raise ValueError("no words")
    words = list(words)
    if len(words) - settle_words < 2:
        raise ValueError(f"{len(words)} words leave fewer than 2 after {settle_words} settling")

    received, samples = _unpack(words[settle_words:])
    received, samples = received[skip:], samples[skip:]
    pattern = _pattern(sent_bits, period)
    offset = align(pattern, received, period)
    expected = pattern[(np.arange(received.size) + offset) % period]

    signs = 2 * expected - 1
    margins = signs * samples * MV_PER_UNIT
    worst = int(np.argmin(margins))
    return {
        "errors": int(np.count_nonzero(received != expected)),
        "bits": int(received.size),
        "margin_mv": float(margins[worst]),
        "margin_a_mv": float(np.min(margins[skip % 2::2])),
        "margin_b_mv": float(np.min(margins[1 - skip % 2::2])),
        "worst_bit": worst,
        "offset": offset,
    }
