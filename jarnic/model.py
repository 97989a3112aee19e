"""Parameters of the Verilog-A LNA (model/jarnic_lna.va), fitted from block runs of the core.

The admittance runs give a two-port Y matrix of the core over the band, which is split into a
feedback capacitance, an input conductance with a pole, the transfer admittance with two poles
and the output admittance. The gain at any load then comes out of these equations and is never
fitted itself. The cubic is read from a two-tone of the core where the IM3 grows 3 dB per dB,
and the noise from .noise runs of the core behind three source impedances.
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from jarnic import figure_lines, input_path
from jarnic.errors import MeasurementError
from jarnic.raw import find_plot, read_raw
from jarnic.twotone import beat_period, measure, spectrum

# Source of the block runs, as the IP's benches have it
SOURCE_OHM = 50.0
BLOCK_F = 100e-12
PAD_F = 0.5e-12
MIXER_F = 150e-15

# Source impedances of the noise runs: name, resistance, block and pad capacitance
NOISE_SOURCES = (
    ("matched", SOURCE_OHM, BLOCK_F, PAD_F),
    ("shorted", 1e-3, 1.0, 1e-21),
    ("open", 1e9, BLOCK_F, PAD_F),
)
NOISE_HZ = 0.9e9

PARAMETERS = (
    "gin_s", "gin_pole_hz", "gin_zero_hz", "cin_f", "cfb_f", "gm_s", "pole_hz", "pole2_hz", "rout_ohm", "cout_f",
    "a3_over_a1", "en_v2_hz", "in_a2_hz", "zcor_ohm",
)

PORT_VECTORS = ("v(rfin)", "v(rfout)", "i(v1)", "i(v2)")

# A fitted admittance further than this from the record anywhere in the band is refused
ADMITTANCE_TOLERANCE = 0.05


def two_port(forward_path, reverse_path) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and Y matrices (n, 2, 2) of a forward and a reverse drive through v1 and v2."""
    forward = find_plot(read_raw(forward_path), PORT_VECTORS, scale="frequency")
    reverse = find_plot(read_raw(reverse_path), PORT_VECTORS, scale="frequency")
    frequency = forward.scale
    if frequency.size < 4 or not np.allclose(frequency, reverse.scale, rtol=1e-9):
        raise MeasurementError(f"{forward_path} and {reverse_path} do not share a sweep of four points or more")
    if not (forward.is_complex and reverse.is_complex):
        raise MeasurementError(f"{forward_path} or {reverse_path} is not an AC record")

    def matrix(first, second):
        return np.array([[forward.vector(first), reverse.vector(first)],
                         [forward.vector(second), reverse.vector(second)]]).transpose(2, 0, 1)

    voltages = matrix("v(rfin)", "v(rfout)")
    # ngspice gives a source's current from its plus node through it, so the port current is its negative
    currents = -matrix("i(v1)", "i(v2)")
    if np.any(np.abs(np.linalg.det(voltages)) < 1e-6 * np.max(np.abs(voltages)) ** 2):
        raise MeasurementError(f"{forward_path} and {reverse_path} drive the ports alike, so Y is not defined")
    return frequency, currents @ np.linalg.inv(voltages)


def _capacitance(omega, susceptance) -> float:
    # least squares of B = omega C
    return float(np.sum(omega * susceptance) / np.sum(omega**2))


def _check(name, record, fitted):
    error = np.max(np.abs(fitted - record) / np.abs(record))
    if error > ADMITTANCE_TOLERANCE:
        raise MeasurementError(f"the fitted {name} misses the record by {100 * error:.1f} % in the band")


def fit_admittance(frequency, y) -> dict[str, float]:
    omega = 2 * np.pi * frequency
    parameters = {}

    # feedback capacitance from y12
    parameters["cfb_f"] = max(-_capacitance(omega, y[:, 0, 1].imag), 0.0)
    feedback = 1j * omega * parameters["cfb_f"]

    # input: a conductance with a pole, and a capacitance
    y11 = y[:, 0, 0] - feedback

    # The pole is fitted as its inverse, so a plain conductance ends at zero rather than at infinity.
    # The zero is Rf's coupling capacitor: below it the feedback conductance falls away.
    def input_model(values):
        conductance, inverse_pole, capacitance_pf, zero_ghz = values
        return (conductance * _coupling(frequency, zero_ghz * 1e9) / (1 + 1j * frequency / 1e9 * inverse_pole)
                + 1j * omega * capacitance_pf * 1e-12)

    def input_residual(values):
        difference = (input_model(values) - y11) / np.abs(y11)
        return np.concatenate([difference.real, difference.imag])

    start = [y11[0].real, 0.5, max(_capacitance(omega, y11.imag) * 1e12, 0.01), 0.01]
    solution = least_squares(input_residual, start, bounds=([0, 0, 0, 0], [np.inf, 20, 1e3, frequency[0] / 1e9]))
    if not solution.success:
        raise MeasurementError(f"the input admittance fit did not converge ({solution.message})")
    conductance, inverse_pole, capacitance_pf, zero_ghz = solution.x
    if conductance <= 0:
        raise MeasurementError("the input admittance has no positive conductance")
    _check("input admittance", y11, input_model(solution.x))
    pole_hz = 1e9 / inverse_pole if inverse_pole > 1e-3 else 1e3 * frequency[-1]
    parameters.update(gin_s=conductance, gin_pole_hz=pole_hz, gin_zero_hz=max(zero_ghz * 1e9, 1.0),
                      cin_f=capacitance_pf * 1e-12)

    # transfer: magnitude with two real poles, 1/|y21|^2 = a + b f^2 + c f^4
    y21 = y[:, 1, 0] + feedback
    squared = (frequency / 1e9) ** 2
    a, b, c = np.linalg.lstsq(np.column_stack([np.ones_like(squared), squared, squared**2]),
                              1 / np.abs(y21) ** 2, rcond=None)[0]
    if a <= 0:
        raise MeasurementError("the transfer admittance fit gives no low-frequency transconductance")
    first, second = b / a, c / a
    discriminant = first**2 - 4 * second
    if second > 0 and discriminant >= 0 and first > 0:
        roots = sorted([(first - math.sqrt(discriminant)) / 2, (first + math.sqrt(discriminant)) / 2])
        poles = [1e9 / math.sqrt(root) for root in reversed(roots)]
    else:
        # one pole only, the second far out of band
        a, b = np.linalg.lstsq(np.column_stack([np.ones_like(squared), squared]), 1 / np.abs(y21) ** 2,
                               rcond=None)[0]
        if a <= 0 or b <= 0:
            raise MeasurementError("the transfer admittance does not roll off over the band")
        poles = [1e9 * math.sqrt(a / b), 1e3 * frequency[-1]]
    magnitude = 1 / math.sqrt(a)
    sign = 1.0 if y21[0].real > 0 else -1.0
    parameters.update(gm_s=sign * magnitude, pole_hz=poles[0], pole2_hz=poles[1])
    fitted = magnitude / np.abs((1 + 1j * frequency / poles[0]) * (1 + 1j * frequency / poles[1]))
    _check("transfer admittance magnitude", np.abs(y21), fitted)

    # output: resistance and capacitance
    y22 = y[:, 1, 1] - feedback
    conductance = float(np.mean(y22.real))
    if conductance <= 0:
        raise MeasurementError("the output admittance has no positive conductance")
    parameters.update(rout_ohm=1 / conductance, cout_f=_capacitance(omega, y22.imag))
    _check("output admittance", y22, conductance + 1j * omega * parameters["cout_f"])
    return parameters


def model_y(parameters, frequency) -> np.ndarray:
    """Y matrix (n, 2, 2) of the model's small-signal equations."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    feedback = 1j * omega * parameters["cfb_f"]
    transfer = _intrinsic_transfer(parameters, frequency)
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = (parameters["gin_s"] * _coupling(frequency, parameters["gin_zero_hz"])
                  / (1 + 1j * frequency / parameters["gin_pole_hz"])
                  + 1j * omega * parameters["cin_f"] + feedback)
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = transfer - feedback
    y[:, 1, 1] = 1 / parameters["rout_ohm"] + 1j * omega * parameters["cout_f"] + feedback
    return y


def _coupling(frequency, zero_hz):
    """High pass of the AC-coupled feedback, j f / (zero + j f)."""
    return 1j * frequency / (zero_hz + 1j * frequency)


def _intrinsic_transfer(parameters, frequency):
    return parameters["gm_s"] / (
        (1 + 1j * frequency / parameters["pole_hz"]) * (1 + 1j * frequency / parameters["pole2_hz"])
    )


def _surroundings(parameters, frequency, resistance=SOURCE_OHM, block=BLOCK_F, pad=PAD_F, load_f=MIXER_F):
    """Inverse nodal matrix of the model between its source and load, and the source's Norton admittance."""
    omega = 2 * np.pi * frequency
    series = 1 / (resistance + 1 / (1j * omega * block))
    total = model_y(parameters, frequency)[0] + np.diag([series + 1j * omega * pad, 1j * omega * load_f])
    return np.linalg.inv(total), series


def cubic_in_surroundings(parameters, measured: float, first=0.9e9, second=0.91e9) -> float:
    """The model's a3/a1 that gives the measured IM3 under the tones at RFOUT.

    The IM3 that the cubic makes in the drive reaches RFOUT through the model's own transfer,
    feedback capacitance included, while the tones reach it through RFOUT over RFIN. The two
    differ by about half a dB, so the measured a3/a1 is scaled by their ratio.
    """
    inverse, series = _surroundings(parameters, first)
    response = inverse @ np.array([series, 0])
    tone = abs(response[1] / response[0])
    products = []
    for frequency in (2 * first - second, 2 * second - first):
        inverse, _ = _surroundings(parameters, frequency)
        products.append(abs((inverse @ np.array([0, _intrinsic_transfer(parameters, frequency)]))[1]))
    return measured * tone / math.sqrt(products[0] * products[1])


def fit_noise(parameters, records: dict[str, tuple[Path, Path]], frequency=NOISE_HZ, load_f=MIXER_F):
    """en, in and their correlation from .noise of the core behind three source impedances.

    records maps each name of NOISE_SOURCES to its AC record (v(rfin), v(rfout) from a 1 V source)
    and its noise record (onoise_spectrum, onoise_rs). In the model, a noise n of in_a2_hz is
    injected at RFIN and zcor n is added to the drive, beside en, so the output noise of each run
    is |Te|^2 (en^2 + in^2 zcor^2) + |Ti|^2 in^2 + 2 Re(Ti Te*) in^2 zcor, with Te and Ti the
    model's transfers from the drive and from RFIN. This is linear in the three unknowns. Each
    run's device noise is first scaled by the model's gain over the transistors' gain, so the
    noise keeps its ratio to the signal.
    """
    transfer = _intrinsic_transfer(parameters, frequency)

    rows, values = [], []
    for name, resistance, block, pad in NOISE_SOURCES:
        if name not in records:
            raise MeasurementError(f"no noise record for the {name} source")
        ac_path, noise_path = records[name]
        ac = find_plot(read_raw(ac_path), ["v(rfin)", "v(rfout)"], scale="frequency")
        noise = find_plot(read_raw(noise_path), ["onoise_spectrum", "onoise_rs"], scale="frequency")
        at = int(np.argmin(np.abs(ac.scale - frequency)))
        if abs(ac.scale[at] - frequency) > 1e-6 * frequency or abs(noise.scale[0] - frequency) > 1e-6 * frequency:
            raise MeasurementError(f"{ac_path} or {noise_path} holds no point at {frequency:g} Hz")
        device = noise.vector("onoise_spectrum")[0] ** 2 - noise.vector("onoise_rs")[0] ** 2
        if not device > 0:
            raise MeasurementError(f"{noise_path}: the device noise is not positive")

        inverse, series = _surroundings(parameters, frequency, resistance, block, pad, load_f)
        source_gain = (inverse @ np.array([series, 0]))[1]
        drive = (inverse @ np.array([0, transfer]))[1]
        injected = (inverse @ np.array([1, 0]))[1]
        device *= abs(source_gain / ac.vector("v(rfout)")[at]) ** 2

        rows.append([abs(drive) ** 2, abs(injected) ** 2, 2 * (injected * np.conj(drive)).real])
        values.append(device)
    total, current, product = np.linalg.solve(np.array(rows), np.array(values))
    if current <= 0:
        raise MeasurementError("the noise runs give no positive input noise current")
    correlation = product / current
    voltage = total - current * correlation**2
    if voltage < 0:
        raise MeasurementError("the noise runs give a negative uncorrelated noise voltage")
    return {"en_v2_hz": voltage, "in_a2_hz": current, "zcor_ohm": correlation}


def fit_cubic(low_path, high_path, levels=(-45.0, -40.0), first=0.9e9, second=0.91e9,
              input_name="v(rfin)", output_name="v(rfout)", points=4096) -> dict[str, float]:
    """a3/a1 of y = a1 (x + a3/a1 x^3), x the input node's voltage, from two-tone records at two levels.

    measure() refuses records whose IM3 slope is outside 3 +/- 0.3. The magnitude comes from the
    IM3 under the tones and the input tone amplitude at the higher level, (4/3) r / A^2. The sign is
    that of the real part of the IM3 against 2 phi1 - phi2 of the output tones.
    """
    figures = measure(low_path, high_path, levels[0], levels[1], first, second, input_name, output_name, points)
    period = beat_period(first, second)
    plot = find_plot(read_raw(high_path), [input_name, output_name], scale="time")
    highest = 2 * second - first
    source = spectrum(plot.scale, plot.vector(input_name), period, points, highest)
    result = spectrum(plot.scale, plot.vector(output_name), period, points, highest)
    tones = [round(first * period), round(second * period)]
    lower, upper = round((2 * first - second) * period), round((2 * second - first) * period)

    amplitude = math.sqrt(abs(source[tones[0]]) * abs(source[tones[1]]))
    ratio = 10 ** (figures["im3_dbc"] / 20)
    phases = [
        np.angle(result[lower]) - 2 * np.angle(result[tones[0]]) + np.angle(result[tones[1]]),
        np.angle(result[upper]) - 2 * np.angle(result[tones[1]]) + np.angle(result[tones[0]]),
    ]
    alignment = float(np.mean(np.cos(phases)))
    sign = -1.0 if alignment < 0 else 1.0
    phase = math.degrees(math.atan2(np.mean(np.sin(phases)), np.mean(np.cos(phases))))
    return {
        "a3_over_a1": sign * 4 / 3 * ratio / amplitude**2,
        "im3_slope": figures["im3_slope"],
        "im3_phase_deg": phase,
        "intercept_v": amplitude / math.sqrt(ratio),
    }


RECORDS = {
    "forward": "forward.raw",
    "reverse": "reverse.raw",
    "low": "core_low.raw",
    "high": "core_high.raw",
}


def fit(folder: Path) -> dict[str, float]:
    """Every parameter, and the cubic's slope and phase, from the block runs' records in folder."""
    folder = Path(folder)
    frequency, y = two_port(folder / RECORDS["forward"], folder / RECORDS["reverse"])
    parameters = fit_admittance(frequency, y)
    noise_records = {name: (folder / f"noise_{name}_ac.raw", folder / f"noise_{name}.raw")
                     for name, *_ in NOISE_SOURCES}
    parameters.update(fit_noise(parameters, noise_records))
    cubic = fit_cubic(folder / RECORDS["low"], folder / RECORDS["high"])
    parameters.update(cubic, a3_over_a1=cubic_in_surroundings(parameters, cubic["a3_over_a1"]))
    return parameters


def model_card(parameters: dict[str, float], name: str) -> str:
    """A .model line of the Verilog-A module for ngspice."""
    lines = [f".model {name} jarnic_lna"]
    lines += [f"+ {key}={parameters[key]:.9g}" for key in PARAMETERS]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jarnic.model",
                                     description="Fit the Verilog-A LNA from the block runs' records in a folder.")
    parser.add_argument("folder", help="folder of the records, relative names are read in $SIGNOFF_DIR")
    parser.add_argument("--card", help="write a .model card of the parameters to this file")
    arguments = parser.parse_args(argv)
    try:
        parameters = fit(input_path(arguments.folder))
    except MeasurementError as error:
        print(f"jarnic.model: error: {error}", file=sys.stderr)
        return 1
    if arguments.card:
        Path(arguments.card).write_text(model_card(parameters, "jarnic_lna_fit"))
    print(figure_lines(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
