"""Checks of the temperature reader's words"""

from dataclasses import dataclass

from leitho import measure
from leitho.reader_fit import FAST_CLOCKS, FULL_COUNT, PRECISE_CLOCKS, WORD_STEP

CLOCKS = {"precise": PRECISE_CLOCKS, "fast": FAST_CLOCKS}

# window counts of scripted bitstreams, from the triangle's weights, at the precise full scale
KNOWN_COUNTS = {
    "precise zeros": 0, "precise ones": 16384, "precise first half": 8256, "precise peak": 128,
    "precise first": 1, "precise last weighted": 1, "precise last": 0, "precise reset clock": 0,
    "fast zeros": 0, "fast ones": 16384, "fast first half": 8448, "fast peak": 512,
    "fast first": 16, "fast last weighted": 16, "fast last": 0, "fast reset clock": 0,
}


@dataclass(frozen=True)
class Word:
    mode: str
    case: str
    clock: int
    count: int
    word: int
    hot: int
    threshold: int
    hysteresis: int
    temp: float
    bits: str


def parse_word(line):
    """One 'word mode = ... bits = ...' line of the reader's testbench."""
    if not line.startswith("word mode = "):
        raise ValueError(f"not a word line: {line!r}")
    names = ("mode", "case", "clock", "count", "word", "hot", "threshold", "hysteresis", "temp_c", "bits")
    values = {}
    rest = line[len("word "):]
    for index, name in enumerate(names):
        key = f"{name} = "
        if not rest.startswith(key):
            raise ValueError(f"word line without {name}: {line!r}")
        rest = rest[len(key):]
        if index + 1 < len(names):
            end = rest.find(f" {names[index + 1]} = ")
            if end < 0:
                raise ValueError(f"word line without {names[index + 1]}: {line!r}")
            values[name], rest = rest[:end], rest[end + 1:]
        else:
            values[name] = rest.strip()
    if values["mode"] not in CLOCKS:
        raise ValueError(f"word line with mode {values['mode']!r}: {line!r}")
    try:
        return Word(values["mode"], values["case"], int(values["clock"]), int(values["count"]), int(values["word"]),
                    int(values["hot"]), int(values["threshold"]), int(values["hysteresis"]), float(values["temp_c"]),
                    values["bits"])
    except ValueError:
        raise ValueError(f"word line with a field that is not a number: {line!r}") from None


def window_count(bits):
    """Triangle-weighted count of a window's bits, scaled to the precise window's full scale."""
    size = len(bits)
    if size not in CLOCKS.values() or set(bits) - {"0", "1"}:
        raise ValueError(f"a window holds {PRECISE_CLOCKS} or {FAST_CLOCKS} bits of 0 and 1, not {bits!r}")
    weights = [min(k + 1, size - 1 - k) for k in range(size)]
    scale = FULL_COUNT // (size // 2) ** 2
    return scale * sum(weight for weight, bit in zip(weights, bits) if bit == "1")


def word_problems(record, reading):
    """What is wrong with one word against the project's own reading of the same bits."""
    clocks = CLOCKS[record.mode]
    if len(record.bits) != clocks:
        return [f"{record.mode} word at clock {record.clock} from {len(record.bits)} bits, not {clocks}"]
    if set(record.bits) - {"0", "1"}:
        return [f"word at clock {record.clock} from bits that are not 0 or 1"]
    problems = []
    count = window_count(record.bits)
    if record.count != count:
        problems.append(f"count {record.count} at clock {record.clock}, where the bits give {count}")
    known = KNOWN_COUNTS.get(record.case)
    if known is not None and record.count != known:
        problems.append(f"{record.case}: count {record.count} in place of {known}")
    expected = WORD_STEP * reading.corrected(measure.sinc2_mean([int(bit) for bit in record.bits]))
    if abs(record.word - expected) > 1.0:
        problems.append(f"word {record.word} at clock {record.clock}, where the reading gives {expected:.3f}")
    return problems


def flag_problems(records, minimum, restarts=()):
    """Flags against threshold and hysteresis, the flag cleared at each clock in restarts."""
    problems = []
    hot = 0
    pending = sorted(restarts)
    for record in records:
        while pending and pending[0] < record.clock:
            hot = 0
            pending.pop(0)
        band = max(record.hysteresis, minimum)
        if record.word >= record.threshold:
            hot = 1
        elif record.word < record.threshold - band:
            hot = 0
        if record.hot != hot:
            problems.append(f"hot {record.hot} at clock {record.clock} for word {record.word}, threshold "
                            f"{record.threshold} and hysteresis {record.hysteresis}, in place of {hot}")
            hot = record.hot
    return problems


def flag_changes(records):
    return sum(1 for before, after in zip(records, records[1:]) if before.hot != after.hot)


def cadence_problems(records):
    """Words of one case and mode in a row must come one window and one reset clock apart."""
    problems = []
    for before, after in zip(records, records[1:]):
        if before.case == after.case and before.mode == after.mode:
            spacing = after.clock - before.clock
            if spacing != CLOCKS[after.mode] + 1:
                problems.append(f"{after.case}: words {spacing} clocks apart at clock {after.clock}, "
                                f"not {CLOCKS[after.mode] + 1}")
    return problems

