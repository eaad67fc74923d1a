# Production offset trim

import argparse
import sys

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
    def __init__(self, tester, vdd, columns):
        self.tester = tester
        self.vdd = vdd
        self.columns = columns
        self.count = 0

    # One split read with a code for each column
    def read(self, split, codes):
        self.tester.set_rails(*rails(self.vdd, split))
        self.tester.set_trim(trim_word({**{column: 0 for column in self.columns}, **codes}))
        q = self.tester.read()
        self.count += 1
        if isinstance(q, bool) or not isinstance(q, int) or not 0 <= q < 1 << WORD_BITS:
            raise TrimError(f"garbled read: Q = {q!r} at split {split * 1e3:+.2f} mV")
        return q

    # Read each column at its own code in as few reads as the longest list needs
    def read_lists(self, split, lists):
        results = {column: [] for column in lists}
        depth = max((len(codes) for codes in lists.values()), default=0)
        for index in range(depth):
            chosen = {column: codes[index] for column, codes in lists.items() if index < len(codes)}
            q = self.read(split, chosen)
            for column in chosen:
                results[column].append(bit(q, column))
        return results

    # Majority of three, with the third read only where the first two disagree
    def vote(self, items):
        """Voted bit for each (split, column, code) key, given its first read as the value."""
        second = self.read_items(items)
        voted = {}
        undecided = {}
        for key, value in items.items():
            if second[key] == value:
                voted[key] = value
            else:
                undecided[key] = value
        third = self.read_items(undecided)
        voted.update(third)
        return voted

    def read_items(self, items):
        by_split = {}
        for split, column, code in items:
            by_split.setdefault(split, {}).setdefault(column, []).append(code)
        results = {}
        for split, lists in by_split.items():
            bits = self.read_lists(split, lists)
            for column, codes in lists.items():
                for code, value in zip(codes, bits[column]):
                    results[(split, column, code)] = value
        return results


def bit(q, column):
    return (q >> column) & 1


def near_zero(pattern):
    """Codes within one of a change of the zero-split read, or both ends where it never changes."""
    codes = set()
    for code in range(CODES - 1):
        if pattern[code] != pattern[code + 1]:
            codes.update(range(max(0, code - 1), min(CODES, code + 3)))
    return sorted(codes) or [0, CODES - 1]


def passes(value, sign):
    return value == (1 if sign > 0 else 0)


def ladder(reader, misses, direction, split, levels, prune):
    """Add to each candidate's misses the levels of a falling split that it does not pass."""
    for level in range(levels - 1, 0, -1):
        threshold = split * level / levels

        # Drop candidates two levels behind the best of their column
        if prune:
            for column, counts in misses.items():
                best = min(counts.values())
                misses[column] = {code: count for code, count in counts.items() if count <= best + 1}

        for sign in (1, -1):
            lists = {column: [code for code in counts if direction[(column, code)] == sign]
                     for column, counts in misses.items()}
            lists = {column: codes for column, codes in lists.items() if codes}
            bits = reader.read_lists(sign * threshold, lists)
            for column, values in bits.items():
                for code, value in zip(lists[column], values):
                    misses[column][code] += int(not passes(value, sign))


def find_codes(tester, vdd, split=0.004, columns=range(COLUMNS), levels=8, log=None):
    """Trim codes for the given columns, as a dict column -> code."""
    columns = list(columns)
    reader = Reader(tester, vdd, columns)
    say = log or (lambda text: None)

    # Read every code at zero split
    zero = {column: [] for column in columns}
    for code in range(CODES):
        q = reader.read(0.0, {column: code for column in columns})
        for column in columns:
            zero[column].append(bit(q, column))
    candidates = {column: near_zero(zero[column]) for column in columns}
    say(f"read {CODES} codes at zero split")

    # Read the candidates at both ends of the bracket, voting where a code reads backwards
    high = reader.read_lists(split, candidates)
    low = reader.read_lists(-split, candidates)
    top = {(sign * split, column, code): bits[column][index]
           for sign, bits in ((1, high), (-1, low))
           for column in columns for index, code in enumerate(candidates[column])}
    backwards = {}
    for column in columns:
        for code in candidates[column]:
            if top[(-split, column, code)] > top[(split, column, code)]:
                backwards[(split, column, code)] = top[(split, column, code)]
                backwards[(-split, column, code)] = top[(-split, column, code)]
    if backwards:
        top.update(reader.vote(backwards))
    for column in columns:
        for code in candidates[column]:
            if top[(-split, column, code)] > top[(split, column, code)]:
                raise TrimError(
                    f"garbled read: column {column} code {code} reads 1 at -{split * 1e3:.1f} mV "
                    f"and 0 at +{split * 1e3:.1f} mV in a vote of three reads")
    say(f"read {sum(len(codes) for codes in candidates.values())} candidates at +/-{split * 1e3:.1f} mV")

    # Vote the sign of each candidate at zero split
    signs = reader.vote({(0.0, column, code): zero[column][code]
                         for column in columns for code in candidates[column]})
    direction = {(column, code): -1 if signs[(0.0, column, code)] else 1
                 for column in columns for code in candidates[column]}

    # Count for each candidate the levels of a falling split that it does not pass
    misses = {column: {code: int(not passes(top[(direction[(column, code)] * split, column, code)],
                                            direction[(column, code)]))
                       for code in candidates[column]} for column in columns}
    ladder(reader, misses, direction, split, levels, prune=True)
    say(f"ranked candidates over {levels} levels down to {split / levels * 1e3:.2f} mV")
    first_pass = {column: dict(counts) for column, counts in misses.items()}

    # Run the ladder again for the two leaders of each column where they stand within one level
    close = {}
    for column in columns:
        leaders = sorted(misses[column], key=lambda code: (misses[column][code], code))[:2]
        if len(leaders) == 2 and misses[column][leaders[1]] - misses[column][leaders[0]] <= 1:
            close[column] = {code: misses[column][code] for code in leaders}
    if close:
        ladder(reader, close, direction, split, levels, prune=False)
        for column, counts in close.items():
            misses[column] = counts
        say(f"ran the ladder again for {len(close)} close columns")

    # Take the candidate that passes the most levels, the lower code on a tie
    codes = {column: min(misses[column], key=lambda code: (misses[column][code], code)) for column in columns}

    # Vote the bracket of columns whose code passed no level
    outside = {}
    for column, code in codes.items():
        if first_pass[column][code] == levels:
            for sign in (1, -1):
                outside[(sign * split, column, code)] = top[(sign * split, column, code)]
    voted = reader.vote(outside) if outside else {}
    missing = [column for column, code in codes.items()
               if first_pass[column][code] == levels
               and not (voted[(split, column, code)] == 1 and voted[(-split, column, code)] == 0)]
    if missing:
        details = []
        for column in missing:
            ones = sum(zero[column])
            side = "below the range" if ones == CODES else "above the range" if ones == 0 else "inside the range"
            tried = ", ".join(str(code) for code in candidates[column])
            details.append(f"column {column} ({side}, codes {tried} tried)")
        raise TrimError(f"no code brackets zero within +/-{split * 1e3:.1f} mV: " + ", ".join(details))

    say(f"codes {codes} after {reader.count} reads")
    return codes


class LineTester:
    """Tester on a pipe: one request line a read, and Q back on one line."""

    def __init__(self, requests, replies):
        self.requests = requests
        self.replies = replies
        self.vpre_t = None
        self.vpre_c = None
        self.trim = 0

    def set_rails(self, vpre_t, vpre_c):
        self.vpre_t = vpre_t
        self.vpre_c = vpre_c

    def set_trim(self, trim):
        self.trim = trim

    def read(self):
        print(f"read vpre_t={self.vpre_t:.6f} vpre_c={self.vpre_c:.6f} trim=0x{self.trim:016x}",
              file=self.requests, flush=True)
        line = self.replies.readline()
        if not line:
            raise TrimError("garbled read: the tester closed its reply stream")
        text = line.strip().lower()
        try:
            return int(text, 16) if text.startswith("0x") else int(text, 10)
        except ValueError:
            raise TrimError(f"garbled read: {line.strip()!r} is not a 16-bit word") from None


def supply(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of volts") from None
    if not 0.9 <= value <= 1.32:
        raise argparse.ArgumentTypeError(f"{value} V is outside the 0.9 to 1.32 V range")
    return value


def millivolts(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of millivolts") from None
    if not 0.5 <= value <= 50:
        raise argparse.ArgumentTypeError(f"{value} mV is outside 0.5 to 50 mV")
    return value / 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sram16x16.trim",
        description=(
            "Find the sense amplifier trim codes of one sram16x16 die from split reads. "
            "For every read the program writes one line to stdout, "
            "'read vpre_t=V vpre_c=V trim=0xHHHHHHHHHHHHHHHH', and the tester must set VPRE_T, VPRE_C "
            "and TRIM[63:0], hold TSPLIT and CE high and WE low for one clock cycle, and write Q[15:0] "
            "back on stdin as one line (0x1234 or decimal). When all columns are trimmed it writes "
            "'result trim=0xHHHHHHHHHHHHHHHH' and one 'column C code N' line a column, and exits 0. "
            "A garbled reply or a column that no code trims ends it with a message on stderr and exit "
            "status 1. Progress goes to stderr."),
    )
    parser.add_argument("--vdd", type=supply, required=True, help="supply of the die in volts (0.9 to 1.32)")
    parser.add_argument("--split", type=millivolts, default=0.004,
                        help="largest forced split in mV (default 4)")
    arguments = parser.parse_args(argv)

    tester = LineTester(sys.stdout, sys.stdin)
    try:
        codes = find_codes(tester, arguments.vdd, split=arguments.split,
                           log=lambda text: print(f"trim: {text}", file=sys.stderr, flush=True))
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"result trim=0x{trim_word(codes):016x}", flush=True)
    for column, code in codes.items():
        print(f"column {column} code {code}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
