import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    return subprocess.run(["make", "-s", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_unknown_corner_is_refused_with_the_valid_ones():
    result = make("tb", "CORNER=nokit")
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr
    for corner in ("tt_27C", "ss_0C", "ff_70C"):
        assert corner in result.stderr


def test_known_corner_passes_the_argument_check():
    assert make("corner-arg", "CORNER=ss_0C").returncode == 0


def test_bad_seeds_are_refused():
    for seed in ("0", "abc", "1.5", "-3"):
        result = make("mc", f"SEED={seed}")
        assert result.returncode != 0, seed
        assert "bad seed" in result.stderr


def test_good_seed_passes_the_argument_check():
    assert make("seed-arg", "SEED=17").returncode == 0
