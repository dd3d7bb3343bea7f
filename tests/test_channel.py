import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from prbs7_pwl import bits_pwl_points, prbs7, pulse_pwl_points, write_pwl  # noqa: E402

UI = 625e-12
RISE = 80e-12
FLIGHT = 1e-9
PULSE_START = 0.5e-9
STOP = 20e-9
STEP = 1e-12

# The inverse FFT runs over a window long enough for the skin-effect tail to
# die out before it wraps; the AC run stops at 20 GHz, past any content left.
WINDOW_POINTS = 2 ** 17
AC_STOP = 20e9

PEAK_TOLERANCE = 0.03     # of the peak
RMS_TOLERANCE = 0.01      # of the peak, over 0 to STOP
PEAK_TIME_TOLERANCE = 5e-12


def run_ngspice(folder, deck_text, outputs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{log[-3000:]}")
    for output in outputs:
        if not (folder / output).is_file():
            pytest.fail(f"ngspice wrote no {output}:\n{log[-3000:]}")
    return log


def read_columns(path, count):
    """wrdata repeats the scale before every vector; keep the scale and the values."""
    data = np.loadtxt(path, ndmin=2)
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


@pytest.fixture(scope="module")
def channel_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    for name in ("channel.sp", "bench_sources.sp"):
        if not (BENCHES / name).is_file():
            pytest.fail(f"benches/{name} is missing")

    pulse = pulse_pwl_points(UI, PULSE_START, 1.0, RISE)
    write_pwl(folder / "pulse.pwl", pulse, ac=1)
    frequency_step = 1 / (WINDOW_POINTS * STEP)
    ac_points = int(round(AC_STOP / frequency_step))
    deck = f"""* channel pulse and S21
.include {BENCHES / 'channel.sp'}
.include pulse.pwl
Rsource_p pattern_p in_p 50
Rsource_n pattern_n in_n 50
Xchannel in_p in_n out_p out_n 0 channel flight={FLIGHT}
Rload_p out_p 0 50
Rload_n out_n 0 50
.control
set num_threads=1
dc vpattern 1 1 1
let gain = v(out_p) - v(out_n)
wrdata dc.dat gain
ac lin {ac_points} {frequency_step} {ac_points * frequency_step}
let gain_real = real(v(out_p) - v(out_n))
let gain_imag = imag(v(out_p) - v(out_n))
wrdata ac.dat gain_real gain_imag
tran {STEP} {STOP} 0 2p
linearize v(out_p) v(out_n)
let output = v(out_p) - v(out_n)
wrdata tran.dat output
.endc
.end
"""
    run_ngspice(folder, deck, ("dc.dat", "ac.dat", "tran.dat"))
    dc_gain = read_columns(folder / "dc.dat", 1)[1][0]
    frequency, real, imag = read_columns(folder / "ac.dat", 2)
    time, output = read_columns(folder / "tran.dat", 1)
    return dict(pulse=pulse, dc_gain=dc_gain, frequency=frequency, gain=real + 1j * imag,
                time=time, output=output, frequency_step=frequency_step)


def insertion_loss_db(runs, frequency):
    # the source divides by two into the matched load, so S21 = 2 * gain
    s21 = 2 * np.interp(frequency, runs["frequency"], np.abs(runs["gain"]))
    return -20 * np.log10(s21)


def test_insertion_loss(channel_runs):
    dc_loss = -20 * np.log10(2 * channel_runs["dc_gain"])
    losses = {f: insertion_loss_db(channel_runs, f) for f in (400e6, 800e6, 1.6e9)}
    print(f"\nchannel insertion loss: DC {dc_loss:.2f} dB, 400 MHz {losses[400e6]:.2f} dB, "
          f"800 MHz {losses[800e6]:.2f} dB, 1.6 GHz {losses[1.6e9]:.2f} dB")
    assert 0.25 < dc_loss < 0.35
    assert 15.5 < losses[800e6] < 16.5


def test_pulse_matches_inverse_fft(channel_runs):
    runs = channel_runs
    grid = np.arange(WINDOW_POINTS) * STEP
    times, values = zip(*runs["pulse"])
    stimulus = np.interp(grid, times, values, right=0.0)
    spectrum = np.fft.rfft(stimulus)

    transfer = np.zeros(len(spectrum), complex)
    transfer[0] = runs["dc_gain"]
    count = min(len(runs["gain"]), len(spectrum) - 1)
    assert np.allclose(runs["frequency"][:count], np.arange(1, count + 1) * runs["frequency_step"], rtol=1e-6)
    transfer[1:count + 1] = runs["gain"][:count]
    expected_full = np.fft.irfft(spectrum * transfer, n=WINDOW_POINTS)

    simulated = np.interp(grid[grid <= STOP], runs["time"], runs["output"])
    expected = expected_full[:len(simulated)]
    peak = expected.max()
    peak_error = abs(simulated.max() - peak) / peak
    rms_error = np.sqrt(np.mean((simulated - expected) ** 2)) / peak
    peak_shift = abs(grid[np.argmax(simulated)] - grid[np.argmax(expected)])
    print(f"\npulse: peak {simulated.max() * 1e3:.1f} mV against {peak * 1e3:.1f} mV from the inverse FFT, "
          f"peak error {peak_error * 100:.2f} %, RMS error {rms_error * 100:.3f} % of the peak, "
          f"peak time shift {peak_shift * 1e12:.1f} ps")
    assert peak_error < PEAK_TOLERANCE
    assert rms_error < RMS_TOLERANCE
    assert peak_shift <= PEAK_TIME_TOLERANCE


def test_transmitter_idles_at_zero(tmp_path):
    """bench_tx reads zero differential through the operating point and swings after its first edge."""
    start = 2e-9
    bits = prbs7(16)
    write_pwl(tmp_path / "bench_tx.pwl", bits_pwl_points(bits, UI, start, 0.8, RISE))
    deck = f"""* bench transmitter into the channel
.include {BENCHES / 'bench_sources.sp'}
.include {BENCHES / 'channel.sp'}
Xtransmitter tx_p tx_n bench_tx
Xchannel tx_p tx_n out_p out_n 0 channel flight={FLIGHT}
Rload_p out_p centre 50
Rload_n out_n centre 50
Vcentre centre 0 1.17
.control
set num_threads=1
tran 2p 6n
let launched = v(tx_p) - v(tx_n)
meas tran idle find launched at=1.5n
meas tran high find launched at=5.9n
meas tran common find v(tx_p) at=1n
.endc
.end
"""
    log = run_ngspice(tmp_path, deck, ())
    figures = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("idle", "high", "common"):
            figures[parts[0].strip()] = float(parts[1].split()[0])
    assert set(figures) == {"idle", "high", "common"}, log[-2000:]
    assert abs(figures["idle"]) < 1e-3
    assert abs(figures["common"] - 1.17) < 0.01
    # 5.9 ns falls in the seventh bit, the last of the seed's seven ones
    assert 0.17 < figures["high"] < 0.23


def test_flight_is_a_pure_delay(channel_runs, tmp_path):
    """A 71 ns flight gives the 1 ns pulse response 70 ns later."""
    long_flight = 71e-9
    write_pwl(tmp_path / "pulse.pwl", channel_runs["pulse"])
    deck = f"""* channel pulse, lane flight
.include {BENCHES / 'channel.sp'}
.include pulse.pwl
Rsource_p pattern_p in_p 50
Rsource_n pattern_n in_n 50
Xchannel in_p in_n out_p out_n 0 channel flight={long_flight}
Rload_p out_p 0 50
Rload_n out_n 0 50
.control
set num_threads=1
tran {STEP} {STOP + long_flight - FLIGHT} 0 2p
linearize v(out_p) v(out_n)
let output = v(out_p) - v(out_n)
wrdata tran.dat output
.endc
.end
"""
    run_ngspice(tmp_path, deck, ("tran.dat",))
    time, output = read_columns(tmp_path / "tran.dat", 1)
    grid = np.arange(0, STOP, STEP)
    short = np.interp(grid, channel_runs["time"], channel_runs["output"])
    delayed = np.interp(grid + long_flight - FLIGHT, time, output)
    assert np.max(np.abs(delayed - short)) < 1e-3 * short.max()
