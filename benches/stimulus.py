"""Clocked PRBS stimulus, written both as SPICE PWL sources and as a Verilog
testbench around the cell's Verilog model (the reference).

Timeline of the latch (T = 1/f, every time rounded to 1 fs so both sides
use the same):
  CLK high (latch transparent) from 0, falls at T/2, then rises at T + kT and
  falls at T + kT + T/2 for bit k = 0..n-1;
  D is bit 0 from 0 and changes to bit k at T + kT - T/4 (mid hold phase,
  a quarter period away from both clock edges);
  two samples a bit: T + kT + 0.4T (transparent: Q follows D = bit k) and
  T + kT + 0.9T (holding bit k while D already shows bit k+1).
Timeline of the flip-flop (prbs_stimulus_dff): the same clock; D shows bit k
during clock period k, [kT, (k+1)T): bit 0 from 0, bit k from kT + T/4 (a
quarter period after the rising edge at kT, while the master holds); the
rising edge at (k+1)T takes bit k; one sample a period, at jT + 0.6T for
periods j = 1..n, which shows bit j-1 (latency DFF_LATENCY = 1 period).
Timeline of the gain cell (prbs_stimulus_gain, no clock): IN shows bit k
from kT (bit 0 from 0); one sample a bit at kT + 0.75T, which shows bit k.
Times are the 50 % points of linear edges of T/10 (0-100 %).
The divide-by-2 clock (divider_clock) is a differential sine instead.
"""
import pathlib
import subprocess

from readers import kit

SAMPLE_PHASES = (0.4, 0.9)   # latch: sample instants after a clock rise, in periods
EDGE_FRACTION = 0.1          # input edges (0-100 %) as a fraction of the period
DFF_SAMPLE_PHASE = 0.6       # flip-flop: one sample a period, 0.6 T after the rising edge
DFF_D_PHASE = 0.25           # flip-flop: D changes a quarter period after a rising edge
DFF_LATENCY = 1              # flip-flop: the sample of period j shows D's bit j - 1


def prbs7(nbits, seed):
    """PRBS-7, x^7 + x^6 + 1 (Fibonacci LFSR), from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0 or seed != state:
        raise ValueError(f"PRBS-7 seed must be 1..127, got {seed}")
    out = []
    for _ in range(nbits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def fs(t):
    return round(t * 1e15) / 1e15


GAIN_SAMPLE_PHASE = 0.75     # gain cell: one sample a bit, 0.75 T after the bit starts


class Stimulus:
    """Clock and data events (time of the 50 % point, new level 1/0), the
    levels at time 0 (CLK high, D = d0), sample instants and the end."""

    def __init__(self, period, edge, clk, d, d0, samples, tstop):
        self.period, self.edge = period, edge
        self.clk, self.d, self.d0 = clk, d, d0
        self.samples, self.tstop = samples, tstop

    def pwl(self, name, node, events, init, high, low):
        pts = [(0.0, high if init else low)]
        for t, v in events:
            a, b = fs(t - self.edge / 2), fs(t + self.edge / 2)
            pts += [(a, low if v else high), (b, high if v else low)]
        body = " ".join(f"{t:.15g} {v:.6g}" for t, v in pts)
        # wrap long lines as SPICE continuations
        words, lines, cur = body.split(" "), [], ""
        for i in range(0, len(words), 2):
            pair = words[i] + " " + words[i + 1]
            if len(cur) + len(pair) > 200:
                lines.append(cur)
                cur = ""
            cur += (" " if cur else "") + pair
        lines.append(cur)
        return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(lines) + " )"

    def spice_sources(self, cell):
        if cell["kind"] == "gain":   # no clock; IN at the gain cell's levels
            inv = [(t, 1 - v) for t, v in self.d]
            return "\n".join([self.pwl("VDP", "dp", self.d, self.d0, cell["in_high"], cell["in_low"]),
                              self.pwl("VDN", "dn", inv, 1 - self.d0, cell["in_high"], cell["in_low"])])
        dh, dl, ch, cl = cell["d_high"], cell["d_low"], cell["clk_high"], cell["clk_low"]
        b0 = self.d0
        inv = [(t, 1 - v) for t, v in self.d]
        cinv = [(t, 1 - v) for t, v in self.clk]
        return "\n".join([
            self.pwl("VDP", "dp", self.d, b0, dh, dl),
            self.pwl("VDN", "dn", inv, 1 - b0, dh, dl),
            self.pwl("VCP", "cp", self.clk, 1, ch, cl),
            self.pwl("VCN", "cn", cinv, 0, ch, cl),
        ])

    def verilog_tb(self, module):
        """A testbench printing 'S <index> <Q_P> <Q_N>' at each sample."""
        ev = [(t, f"CLK_P = 1'b{v}; CLK_N = 1'b{1 - v};") for t, v in self.clk]
        ev += [(t, f"D_P = 1'b{v}; D_N = 1'b{1 - v};") for t, v in self.d]
        ev += [(t, f'$display("S {i} %b %b", Q_P, Q_N);') for i, (t, _) in enumerate(self.samples)]
        ev.sort(key=lambda e: e[0])
        if len({t for t, _ in ev}) != len(ev):
            raise ValueError("two stimulus events at one instant")
        lines = ["`timescale 1ps/1fs", "module tb;",
                 "  reg D_P, D_N, CLK_P, CLK_N; wire Q_P, Q_N;"]
        if getattr(self, "unclocked", False):   # the gain cell: IN and OUT, no clock
            lines += [f"  {module} dut(.IN_P(D_P), .IN_N(D_N), .OUT_P(Q_P), .OUT_N(Q_N),",
                      "    .VB(1'b1), .GND(), .VEE());"]
        else:
            lines += [f"  {module} dut(.D_P(D_P), .D_N(D_N), .CLK_P(CLK_P), .CLK_N(CLK_N),",
                      "    .Q_P(Q_P), .Q_N(Q_N), .VB(1'b1), .GND(), .VEE());"]
        lines += ["  initial begin",
                  f"    D_P = 1'b{self.d0}; D_N = 1'b{1 - self.d0}; CLK_P = 1'b1; CLK_N = 1'b0;"]
        now = 0.0
        for t, what in ev:
            lines.append(f"    #{(t - now) * 1e12:.3f} {what}")
            now = t
        lines += ["    $display(\"END\");", "    $finish;", "  end", "endmodule", ""]
        return "\n".join(lines)


def prbs_stimulus(freq, bits):
    """The function gate's stimulus (timeline in the module docstring)."""
    T = 1.0 / freq
    n = len(bits)
    clk = [(fs(T / 2), 0)]
    for k in range(n):
        clk += [(fs(T + k * T), 1), (fs(T + k * T + T / 2), 0)]
    d = [(fs(T + k * T - T / 4), bits[k]) for k in range(1, n) if bits[k] != bits[k - 1]]
    samples = []
    for k in range(n):
        samples += [(fs(T + k * T + ph * T), k) for ph in SAMPLE_PHASES]
    stim = Stimulus(T, T * EDGE_FRACTION, clk, d, bits[0], samples, fs(T + n * T))
    stim.freq, stim.bits = freq, list(bits)
    return stim


def prbs_stimulus_dff(freq, bits):
    """The flip-flop's function stimulus (timeline in the module docstring).
    stim.periods[i] is the clock period of sample i."""
    T = 1.0 / freq
    n = len(bits)
    clk = [(fs(T / 2), 0)]
    for k in range(n):
        clk += [(fs(T + k * T), 1), (fs(T + k * T + T / 2), 0)]
    d = [(fs(k * T + DFF_D_PHASE * T), bits[k]) for k in range(1, n) if bits[k] != bits[k - 1]]
    periods = list(range(DFF_LATENCY, n + DFF_LATENCY))
    samples = [(fs(j * T + DFF_SAMPLE_PHASE * T), i) for i, j in enumerate(periods)]
    stim = Stimulus(T, T * EDGE_FRACTION, clk, d, bits[0], samples, fs((n + DFF_LATENCY) * T + T))
    stim.freq, stim.bits, stim.periods = freq, list(bits), periods
    return stim


def prbs_stimulus_gain(freq, bits):
    """The gain cell's function stimulus: NRZ, bit k on IN from kT (edges
    centred on kT), one sample a bit at kT + GAIN_SAMPLE_PHASE T, which shows
    bit k (a buffer on the sign has no latency beyond its delay)."""
    T = 1.0 / freq
    n = len(bits)
    d = [(fs(k * T), bits[k]) for k in range(1, n) if bits[k] != bits[k - 1]]
    samples = [(fs(k * T + GAIN_SAMPLE_PHASE * T), k) for k in range(n)]
    stim = Stimulus(T, T * EDGE_FRACTION, [], d, bits[0], samples, fs(n * T))
    stim.freq, stim.bits, stim.unclocked = freq, list(bits), True
    return stim


def divider_clock(freq, c, tstart_low=True):
    """The divide-by-2 bench's clock: a differential sine at freq whose peaks
    are the CLK interface levels (c: the cell's facts), starting low (CLK_P
    at its low peak at time 0, so the first rising crossing is at T/4)."""
    mid, amp = (c["clk_high"] + c["clk_low"]) / 2, (c["clk_high"] - c["clk_low"]) / 2
    sign = -1 if tstart_low else 1
    return (f"VCP cp 0 SIN({mid:.6g} {sign * amp:.6g} {freq:.9g} 0 0 90)\n"
            f"VCN cn 0 SIN({mid:.6g} {-sign * amp:.6g} {freq:.9g} 0 0 90)")


def reference_bits(stim, model, folder, module="cml_latch"):
    """Q_P at each sample from the Verilog model under iverilog."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tb = folder / "tb.v"
    tb.write_text(stim.verilog_tb(module))
    exe = folder / "tb.vvp"
    exe.unlink(missing_ok=True)
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(exe), str(model), str(tb)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog: {p.stdout.strip()}")
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    (folder / "tb.log").write_text(p.stdout)
    if p.returncode != 0 or "END" not in p.stdout.split():
        raise RuntimeError(f"vvp exited {p.returncode} without finishing")
    out = {}
    for line in p.stdout.splitlines():
        tok = line.split()
        if tok and tok[0] == "S":
            qp, qn = tok[2], tok[3]
            if qp not in ("0", "1") or qn != str(1 - int(qp)):
                raise RuntimeError(f"model output at sample {tok[1]}: Q_P={qp} Q_N={qn}")
            out[int(tok[1])] = int(qp)
    if sorted(out) != list(range(len(stim.samples))):
        raise RuntimeError(f"model printed {len(out)} of {len(stim.samples)} samples")
    return [out[i] for i in range(len(stim.samples))]
