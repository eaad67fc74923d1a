# Production offset trim

COLUMNS = 16
CODES = 16
WORD_BITS = 16


class TrimError(RuntimeError):
    pass


def rails(vdd, split):
    """Precharge rails for a split in volts (positive: BL above BLB)."""
    return vdd + min(0.0, split), vdd - max(0.0, split)


def trim_word(codes):
    word = 0
    for column, code in codes.items():
        word |= (code & 15) << (4 * column)
    return word


class Reader:
    def __init__(self, tester, vdd):
        self.tester = tester
        self.vdd = vdd
        self.count = 0

    # One split read with a code for each column
    def read(self, split, codes):
        self.tester.set_rails(*rails(self.vdd, split))
        self.tester.set_trim(trim_word(codes))
        q = self.tester.read()
        self.count += 1
        if isinstance(q, bool) or not isinstance(q, int) or not 0 <= q < 1 << WORD_BITS:
            raise TrimError(f"garbled read: Q = {q!r} at split {split * 1e3:+.2f} mV")
        return q


def bit(q, column):
    return (q >> column) & 1


def test(reader, columns, contenders, threshold):
    """Codes whose residual lies within the threshold, one read for each sign and depth."""
    inner = {column: [] for column in contenders}
    for sign in (1, -1):
        lists = {column: [code for code, s in entries if s == sign] for column, entries in contenders.items()}
        depth = max(len(codes) for codes in lists.values())
        for index in range(depth):
            chosen = {column: codes[index] for column, codes in lists.items() if index < len(codes)}
            q = reader.read(sign * threshold, {**{column: 0 for column in columns}, **chosen})
            for column, code in chosen.items():
                if bit(q, column) == (1 if sign > 0 else 0):
                    inner[column].append(code)
    return inner


def find_codes(tester, vdd, split=0.004, columns=range(COLUMNS), levels=8, refinements=3, log=None):
    """Trim codes for the given columns, as a dict column -> code."""
    columns = list(columns)
    reader = Reader(tester, vdd)
    say = log or (lambda text: None)

    # Read every code at zero and at both small splits
    table = {}
    for code in range(CODES):
        every = {column: code for column in columns}
        table[code] = tuple(reader.read(value, every) for value in (-split, 0.0, split))
    say(f"read {CODES} codes at 0 and +/-{split * 1e3:.1f} mV")

    # Check that each column reads monotonic in the split
    contenders = {}
    for column in columns:
        contenders[column] = []
        for code in range(CODES):
            low, zero, high = (bit(q, column) for q in table[code])
            if low > zero or zero > high:
                raise TrimError(
                    f"garbled read: column {column} code {code} reads {low}{zero}{high} "
                    f"at -{split * 1e3:.1f}, 0 and +{split * 1e3:.1f} mV")
            if high == 1 and low == 0:
                sign = -1 if zero == 1 else 1
                contenders[column].append((code, sign))

    # Stop on columns that no code brackets
    missing = [column for column in columns if not contenders[column]]
    if missing:
        details = []
        for column in missing:
            ones = sum(bit(table[code][1], column) for code in range(CODES))
            side = "below" if ones == CODES else "above" if ones == 0 else "between codes"
            details.append(f"column {column} ({side} the range)")
        raise TrimError("no code brackets zero within "
                        f"+/-{split * 1e3:.1f} mV: " + ", ".join(details))

    # Narrow ties with a falling split shared by all columns
    ceiling = {column: split for column in columns}
    floor = {column: 0.0 for column in columns}
    for level in range(levels - 1, 0, -1):
        threshold = split * level / levels
        open_columns = [column for column in columns
                        if len(contenders[column]) > 1 and floor[column] == 0.0]
        if not open_columns:
            break
        inner = test(reader, columns, {column: contenders[column] for column in open_columns}, threshold)
        for column in open_columns:
            kept = [entry for entry in contenders[column] if entry[0] in inner[column]]
            if kept:
                contenders[column] = kept
                ceiling[column] = threshold
            else:
                floor[column] = threshold
        say(f"narrowed at {threshold * 1e3:.2f} mV")

    # Split the last step per column where every contender fell out at once
    for column in columns:
        for _ in range(refinements):
            if len(contenders[column]) < 2 or floor[column] == 0.0:
                break
            threshold = (floor[column] + ceiling[column]) / 2
            inner = test(reader, columns, {column: contenders[column]}, threshold)[column]
            kept = [entry for entry in contenders[column] if entry[0] in inner]
            if kept:
                contenders[column] = kept
                ceiling[column] = threshold
            else:
                floor[column] = threshold
            say(f"column {column} refined at {threshold * 1e3:.2f} mV")

    codes = {column: contenders[column][0][0] for column in columns}
    say(f"codes {codes} after {reader.count} reads")
    return codes
