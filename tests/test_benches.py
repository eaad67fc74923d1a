import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_benches  # noqa: E402


def test_every_march_read_changes_q():
    assert gen_benches.unchanged_reads(gen_benches.march_sequence()) == []


def test_solid_background_leaves_reads_unchanged():
    sequence = gen_benches.Sequence(20e-9)
    sequence.add("reset")
    for row in range(4):
        sequence.add("write", row, 0)
    for row in range(4):
        sequence.add("read", row)
    assert gen_benches.unchanged_reads(sequence) == [5, 6, 7, 8]


def test_march_keeps_the_inverse_writes():
    cycles = gen_benches.march_sequence().cycles
    assert cycles[-4:] == [("write", 3, 0x5555), ("write", 4, 0xAAAA), ("read", 3, 0), ("read", 4, 0)]
    assert len([cycle for cycle in cycles if cycle[0] in ("read", "write")]) == 16 * 6 + 4


def test_march_deck_checks_q_after_every_access():
    assert 'echo "checked = 1600"' in gen_benches.march()
