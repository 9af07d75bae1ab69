"""The C++ flip-flop model (model/, `agil dff-model`) against the benches:
its PRBS-7 bits must be benches.stimulus.prbs7's for the bench's order,
length and seed (spec.yaml 4 figures: prbs), and its --measured comparison
must catch one wrong bit, an inverted stream, a stream one period late, and
stop on a garbled file naming file:line."""
import subprocess

from benches import stimulus
from readers import spec
from tests.built import ROOT, need

AGIL = ROOT / "build" / "bin" / "agil"
PRBS = spec.section("4 figures")["prbs"]
LATENCY = 1


def dff_model(*extra):
    p = subprocess.run([str(need(AGIL)), "dff-model", "--order", str(PRBS["order"]),
                        "--bits", str(PRBS["bits"]), "--seed", str(PRBS["seed"]),
                        "--latency", str(LATENCY), *extra], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def bench_bits():
    return stimulus.prbs7(PRBS["bits"], PRBS["seed"])


def measured(tmp_path, bits):
    """A --measured file: bit k as the sample of period k + LATENCY."""
    path = tmp_path / "measured.txt"
    path.write_text("# period bit\n" + "".join(f"{k + LATENCY} {b}\n" for k, b in enumerate(bits)))
    return path


def test_the_bench_stimulus_is_the_one_checked_here():
    assert (PRBS["order"], PRBS["bits"], PRBS["seed"]) == (7, 127, 1)


def test_model_bits_are_the_benchs_prbs7():
    code, out, err = dff_model()
    assert code == 0, err
    rows = [line.split() for line in out.splitlines()]
    assert all(r[0] == "sample" and len(r) == 3 for r in rows), out[:200]
    assert [int(r[1]) for r in rows] == list(range(LATENCY, LATENCY + PRBS["bits"]))
    assert [int(r[2]) for r in rows] == bench_bits()


def test_measured_equal_passes(tmp_path):
    code, out, err = dff_model("--measured", str(measured(tmp_path, bench_bits())))
    assert (code, out) == (0, f"compare {PRBS['bits']} samples, 0 differ, first at none\n"), err


def test_one_flipped_bit_is_named(tmp_path):
    bits = bench_bits()
    bits[57] ^= 1
    code, out, err = dff_model("--measured", str(measured(tmp_path, bits)))
    assert (code, out) == (1, f"compare {PRBS['bits']} samples, 1 differ, first at {57 + LATENCY}\n"), err


def test_inverted_stream_differs(tmp_path):
    code, out, err = dff_model("--measured", str(measured(tmp_path, [1 - b for b in bench_bits()])))
    assert (code, out) == (1, f"compare {PRBS['bits']} samples, {PRBS['bits']} differ, "
                              f"first at {LATENCY}\n"), err


def test_stream_one_period_late_differs(tmp_path):
    bits = bench_bits()
    late = [bits[0]] + bits[:-1]   # each bit one period later, the first one held
    first = next(k for k in range(len(bits)) if bits[k] != late[k])
    code, out, err = dff_model("--measured", str(measured(tmp_path, late)))
    assert code == 1, err
    assert out.startswith(f"compare {PRBS['bits']} samples, ")
    assert out.endswith(f" differ, first at {first + LATENCY}\n")
    assert int(out.split()[3]) > 0


def test_garbled_line_exits_2_naming_file_and_line(tmp_path):
    path = measured(tmp_path, bench_bits())
    lines = path.read_text().splitlines()
    lines[10] = "10 1 junk"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = dff_model("--measured", str(path))
    assert code == 2 and out == ""
    assert err == f"{path}:11: expected two words '<period> <bit>', got 3\n"
