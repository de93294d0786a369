"""Figures of the calibration logic's benches from their log and sweep record."""

import re
from pathlib import Path

import numpy as np

VR = 0.5                      # differential reference, V
X_LSB = 1.0 / 65536           # ramp_x and x_out, V
LSB_12 = 2 * VR / 4096        # 12 bits over 1 Vpp, V
BACK_END_CODES = 16384
BIN_CODES = 256               # bin = code[13:8]

CHECK = re.compile(r"^check (\w+): (pass|FAIL) \((.*)\)$")
FAILURES = re.compile(r"^failures = (\d+)$")
DONE = re.compile(r"^bench done after (\d+) samples$")
RAMP_CODES = re.compile(r"^ramp_codes ([-+]?[01]) = (\d+) (\d+)$")


def read_log(text):
    """Checks, failure count and ramp codes printed by the testbench; refuses an unfinished run."""
    checks, details, ramp_codes, failures, done = {}, {}, {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise ValueError(f"garbled check line: {line!r}")
            name, verdict, detail = match.groups()
            if name in checks:
                raise ValueError(f"check {name} printed twice")
            checks[name] = verdict == "pass"
            details[name] = detail
        elif line.startswith("failures"):
            match = FAILURES.match(line)
            if not match or failures is not None:
                raise ValueError(f"garbled or repeated failure count: {line!r}")
            failures = int(match.group(1))
        elif line.startswith("ramp_codes"):
            match = RAMP_CODES.match(line)
            if not match:
                raise ValueError(f"garbled ramp codes: {line!r}")
            ramp_codes[int(match.group(1))] = (int(match.group(2)), int(match.group(3)))
        elif DONE.match(line):
            done = True
    if not done:
        raise ValueError("the testbench did not reach its end")
    if not checks:
        raise ValueError("the testbench printed no check")
    if failures is None:
        raise ValueError("the testbench printed no failure count")
    failed = sum(not passed for passed in checks.values())
    if failed != failures:
        raise ValueError(f"{failed} checks failed but the testbench counts {failures}")
    return {"checks": checks, "details": details, "failures": failures, "ramp_codes": ramp_codes}


def read_sweep(path):
    """Rows of true input (V), x_out, dhi, dlo and code from the static sweep."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path.name}:{number}: {len(fields)} fields, not 5")
        try:
            truth = float(fields[0])
            x_out, dhi, dlo, code = (int(field) for field in fields[1:])
        except ValueError as error:
            raise ValueError(f"{path.name}:{number}: {error}") from None
        rows.append((truth, x_out, dhi, dlo, code))
    if not rows:
        raise ValueError(f"{path.name} holds no sweep")
    truth, x_out, dhi, dlo, code = (np.array(column) for column in zip(*rows))
    if not np.all(np.isfinite(truth)):
        raise ValueError("a true input is not a number")
    if np.any((x_out < -32768) | (x_out > 32767)):
        raise ValueError("an output lies outside 16 bits")
    if not (np.all(np.isin(dhi, (0, 1))) and np.all(np.isin(dlo, (0, 1)))):
        raise ValueError("a coarse decision bit is neither 0 nor 1")
    if np.any(dhi > dlo):
        raise ValueError("dhi set with dlo clear, which is no thermometer code")
    if np.any((code < 0) | (code >= BACK_END_CODES)):
        raise ValueError("a back-end code lies outside 14 bits")
    return {"truth": truth, "x_out": x_out, "dhi": dhi, "dlo": dlo, "code": code}


def worst_error_lsb(truth, x_out):
    """Worst |x_out - true input| in LSB at 12 bits of 1 Vpp, and the input where it occurs."""
    truth, x_out = np.asarray(truth, dtype=float), np.asarray(x_out, dtype=float)
    if truth.shape != x_out.shape or truth.ndim != 1 or truth.size == 0:
        raise ValueError(f"inputs and outputs differ in shape or are empty: {truth.shape}, {x_out.shape}")
    error = np.abs(x_out * X_LSB - truth) / LSB_12
    worst = int(np.argmax(error))
    return float(error[worst]), float(truth[worst])


def uncalibrated_input(dhi, dlo, code):
    """The input read back with the ideal gain of 2 and no table, V."""
    decision = np.asarray(dhi) + np.asarray(dlo) - 1
    residue = (np.asarray(code) + 0.5) / BACK_END_CODES * 2 * VR - VR
    return residue / 2 + decision * VR / 2


def outer_bin_shares(lowest_code, highest_code):
    """Share of the bin at each end of a sub-range's ramp that the ramp filled."""
    if not 0 <= lowest_code <= highest_code < BACK_END_CODES:
        raise ValueError(f"ramp codes {lowest_code} to {highest_code} are out of order or range")
    low = (BIN_CODES - lowest_code % BIN_CODES) / BIN_CODES
    high = (highest_code % BIN_CODES + 1) / BIN_CODES
    return low, high
