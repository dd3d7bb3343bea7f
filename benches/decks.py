from pathlib import Path

import benchlib
from benchlib import UI
from prbs7_pwl import write_pwl

# TIMING
# Every bench times its decks from these. The transmitter's first bit leaves at
# TX_START and reaches the pads one FLIGHT later; the other 70 ns of the cable are a
# whole number of clock periods, which only the model carries.
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 60e-12
PI_CODES = 64
PI_STEP = UI / 32
TX_VPPD = 0.8
TX_RISE = 80e-12
TX_START = 1e-9
FLIGHT = 1e-9
STEP_LIMIT = 20e-12
CONTROL_EDGE = 100e-12

SLICERS = ("d0", "d1", "e0", "e1")
CLOCK_NAMES = {"d0": "ck0", "e0": "ck90", "d1": "ck180", "e1": "ck270"}
BIAS_LEGS = ("nb_ctle", "nb_vga", "nb_rect", "nb_loop", "nb_clkrx", "nb_pi")

INCLUDES = (benchlib.ROOT / "analog" / "rx_slice.sp", benchlib.BENCHES / "channel.sp",
            benchlib.BENCHES / "bench_sources.sp")


# DECKS

class Deck:
    """One ngspice run in a folder of its own under the run folder, so that runs side
    by side never share a pattern, a waveform or a log."""

    def __init__(self, env, name):
        self.env = env
        self.name = name
        self.folder = env.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.path = self.folder / f"{name}.sp"

    def file(self, name):
        return self.folder / name

    def write(self, body, control, header=None, netlist=None):
        lines = [f"* hibex {self.name} {self.env.corner}",
                 f".include {Path(header or self.env.header)}",
                 f".include {Path(netlist or self.env.netlist)}"]
        lines += [f".include {path}" for path in INCLUDES]
        self.path.write_text("\n".join(lines) + "\n\n" + body.strip() + "\n\n" + control_block(control) + ".end\n")
        return self

    def run(self, outputs=()):
        return benchlib.run_ngspice(self.path, [self.file(name) for name in outputs])


def control_block(lines):
    body = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", *lines, "rusage all"]
    return ".control\n" + "\n".join(body) + "\nquit\n.endc\n"


def transient(stop, step_limit=STEP_LIMIT):
    return f"tran {step_limit:.1e} {stop:.6e} 0 {step_limit:.1e}"


# SUPPLY AND BIAS

def supply_lines():
    return "Vdd vdd 0 {vdd}\nVss vss 0 0"


def bias_lines(loaded=(), loads=None):
    """The bench's bias fixture, with a bias_leg on each leg in loaded; loads gives
    another width and length for a leg, as (w, l)."""
    lines = [f"xbias {' '.join(BIAS_LEGS)} vdd vss bench_bias"]
    for leg in loaded:
        w, l = (loads or {}).get(leg, (2, 1))
        lines.append(f"xload_{leg} {leg} vss bias_leg w={w} l={l}")
    return "\n".join(lines)


FRONT_LOADS = ("nb_clkrx", "nb_pi")  # the clock cells' legs, for decks of the front end alone
CLOCK_LOADS = ("nb_ctle", "nb_vga", "nb_rect", "nb_loop")  # the front end's, for the clock path alone


# CONTROLS

def control_source(node, level):
    """A static CMOS control from its own source through 1 kohm."""
    value = "{vdd}" if level else "0"
    return f"V{node} {node}_source 0 {value}\nR{node} {node}_source {node} 1k"


def control_pwl(node, points):
    """A CMOS control that steps through (time, level) points with 100 ps edges."""
    terms = []
    for index, (time, level) in enumerate(points):
        if index > 0:
            terms.append(f"{time:.6e} {{vdd*{points[index - 1][1]}}}")
            time += CONTROL_EDGE
        terms.append(f"{time:.6e} {{vdd*{level}}}")
    return f"V{node} {node}_source 0 pwl({' '.join(terms)})\nR{node} {node}_source {node} 1k"


def gray(code):
    return code ^ (code >> 1)


def sign_magnitude(value, bits):
    """Sign bit, then the magnitude's bits from the top, for a signed code."""
    magnitude = min(abs(value), 2 ** (bits - 1) - 1)
    return [1 if value < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(bits - 2, -1, -1)]


def trim_bits(value):
    """trim4..trim0 for a slicer trim code -15..+15."""
    return sign_magnitude(value, 5)


def gray_lines(code):
    bits = gray(code)
    return "\n".join(control_source(f"gray{bit}", (bits >> bit) & 1) for bit in range(5, -1, -1))


def gray_step_lines(codes, start, dwell):
    """Gray-code sources that step through codes, one every dwell from start."""
    lines = []
    for bit in range(5, -1, -1):
        points = [(0.0, (gray(codes[0]) >> bit) & 1)]
        for index, code in enumerate(codes[1:], start=1):
            level = (gray(code) >> bit) & 1
            if level != points[-1][1]:
                points.append((start + index * dwell, level))
        lines.append(control_pwl(f"gray{bit}", points))
    return "\n".join(lines)


DAC_BITS = ("dac5", "dac4", "dac3", "dac2", "dac1", "dac0")


def dac_lines(code):
    return "\n".join(control_source(name, level) for name, level in zip(DAC_BITS, sign_magnitude(code, 6)))


def dac_sweep_lines(names=DAC_BITS):
    """Sign-magnitude DAC controls from the code on node dac_code, each through 1 kohm.

    Every operating point from scratch needed gmin stepping (63 of them took 76 s at
    ff_cold), so the codes are one DC sweep of dac_code, each point starting from the last."""
    magnitude = "(abs(v(dac_code)) + 0.5)"
    lines = ["Vcode dac_code 0 dc 0",
             f"B{names[0]} {names[0]}_source 0 v = {{vdd}} * u(-0.5 - v(dac_code))"]
    for name, bit in zip(names[1:], (4, 3, 2, 1, 0)):
        lines.append(f"B{name} {name}_source 0 v = {{vdd}} * (floor({magnitude} / {2 ** bit}) "
                     f"- 2 * floor({magnitude} / {2 ** (bit + 1)}))")
    lines += [f"R{name} {name}_source {name} 1k" for name in names]
    return "\n".join(lines)


def trim_names():
    return " ".join(f"{slicer}trim{bit}" for slicer in SLICERS for bit in (4, 3, 2, 1, 0))


def trim_lines(trims):
    """Each slicer's trim controls at its code in trims."""
    return "\n".join(control_source(f"{slicer}trim{bit}", level)
                     for slicer in SLICERS for bit, level in zip((4, 3, 2, 1, 0), trim_bits(trims.get(slicer, 0))))


WORDS = ([f"dword{index}" for index in range(7, -1, -1)], [f"eword{index}" for index in range(7, -1, -1)])


def logic_load_lines():
    """The words and clk_div4 end in the logic's inputs, about 2 fF each beside the route in rx_slice."""
    return "\n".join(f"Cin_{node} {node} 0 2f" for node in WORDS[0] + WORDS[1] + ["clk_div4"])


# SOURCES

def clock_lines():
    """I and Q from the bench clock source, Q a quarter period after I."""
    return (f"xsource_i ck_i_p ck_i_n bench_clock freq={1 / CLOCK_PERIOD:.6e} delay=0\n"
            f"xsource_q ck_q_p ck_q_n bench_clock freq={1 / CLOCK_PERIOD:.6e} delay={CLOCK_PERIOD / 4:.6e}")


def transmitter_lines(deck, points=None, ac=None, flight=FLIGHT, breakpoints=True):
    """bench_tx behind the channel to the pads, its pattern in the deck's own bench_tx.pwl:
    (time, volts) points, or a DC source at zero without them. Without breakpoints the
    pattern is a behavioural source (prbs7_pwl.write_pwl)."""
    pattern = deck.file("bench_tx.pwl")
    if points is None:
        pattern.write_text("Vpattern pattern_p pattern_n dc 0\n")
    else:
        write_pwl(pattern, points, ac=ac, breakpoints=breakpoints)
    return f"xtx tx_p tx_n bench_tx\nxchannel tx_p tx_n pad_p pad_n 0 channel flight={flight:.6e}"


PATTERN = "v.xtx.vpattern"  # the transmitter's source, for alter, dc and noise


# FRONT END

def front_lines(vctrl, hold, cal_en=0, dac="dac"):
    """rx_front with vctrl forced by Vforce, at a level or through (time, volts) points,
    and its controls from their own sources, the DAC's six bits on one node unless dac
    names six."""
    lines = [control_source("hold", hold), control_source("cal_en", cal_en)]
    bits = [dac] * 6 if isinstance(dac, str) else list(dac)
    if isinstance(dac, str):
        lines.append(control_source(dac, 0))
    if isinstance(vctrl, (list, tuple)):
        lines.append(f"Vforce vctrl 0 pwl({' '.join(f'{time:.6e} {level:.6f}' for time, level in vctrl)})")
    else:
        lines.append(f"Vforce vctrl 0 {vctrl:.6f}")
    lines += [f"xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en",
              f"+ {' '.join(bits)} vctrl slc_p slc_n vdd vss rx_front"]
    return "\n".join(lines)


def slicer_load_lines(inputs=("slc_p", "slc_n")):
    """The four slicers as the VGA's load, clocks held low; rx_front carries their route."""
    lines = ["Vtrim trim_source 0 0", "Rtrim trim_source trim 1k",
             "Vclock clock_source 0 0", "Rclock clock_source clock 50"]
    lines += [f"x{name} {inputs[0]} {inputs[1]} clock trim trim trim trim trim {name} vdd vss slicer"
              for name in SLICERS]
    return "\n".join(lines)
