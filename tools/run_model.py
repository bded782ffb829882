#!/usr/bin/env python3
"""Run the divladder model on a parameter file: settled transfer, INL, DNL and tone SFDR."""

import argparse
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dacmeas  # noqa: E402
import spectrum  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "divladder.sv")
BENCHES = {
    "static": os.path.join(ROOT, "model", "divladder_static_tb.sv"),
    "tone": os.path.join(ROOT, "model", "divladder_tone_tb.sv"),
    "step": os.path.join(ROOT, "model", "divladder_step_tb.sv"),
}
CODES = 1024
HOLD_LIMIT_V = 1e-6
TIMEOUT_S = 600


class ModelError(Exception):
    pass


# SIMULATION

def prepare(params, folder):
    """Run folder holding the parameter file under the name the model opens."""
    if not os.path.isfile(params):
        raise ModelError(f"{params}: no such parameter file")
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "model_params.txt")
    if not os.path.exists(target) or not os.path.samefile(params, target):
        shutil.copyfile(params, target)


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} ran longer than {TIMEOUT_S} s")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    # vvp reports $error without a failing exit status
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    reported = any(line.lstrip().startswith(("ERROR", "FATAL")) for line in lines)
    if result.returncode != 0 or reported:
        raise ModelError(f"{os.path.basename(command[0])} failed: " + " | ".join(lines[-3:]))


def simulate(bench, folder, tos, tmsb, outputs, plusargs=()):
    """Compile and run one bench in the run folder, then check its outputs exist."""
    for name in outputs:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    program = f"{bench}.vvp"
    run(["iverilog", "-g2012", "-I", os.path.dirname(MODEL), "-o", program, MODEL, BENCHES[bench]], folder,
        f"{bench}_compile.log")
    run(["vvp", "-n", program, f"+tos={tos}", f"+tmsb={tmsb}", *plusargs], folder, f"{bench}.log")
    for name in outputs:
        if not os.path.isfile(os.path.join(folder, name)):
            raise ModelError(f"{bench} bench wrote no {name}")


def check_trims(tos, tmsb):
    if not 0 <= tos < 64:
        raise ModelError(f"TOS {tos} outside 0..63")
    if not 0 <= tmsb < 16:
        raise ModelError(f"TMSB {tmsb} outside 0..15")


# RESULTS

def read_coded(path, columns):
    """Rows of a bench file whose first column is a code."""
    try:
        rows = dacmeas.read_columns(path, columns)
    except dacmeas.MeasureError as error:
        raise ModelError(str(error))
    for number, row in enumerate(rows, 1):
        if row[0] != round(row[0]):
            raise ModelError(f"{path}:{number}: {row[0]} is not a code")
    return rows


def read_transfer(path):
    rows = read_coded(path, 2)
    codes = [round(row[0]) for row in rows]
    if codes != list(range(CODES)):
        raise ModelError(f"{path}: codes are not 0..{CODES - 1} in order")
    return [row[1] for row in rows]


def hold_error(path):
    """Largest |pin-driven OUT - settled()| over the held codes, V."""
    return max(abs(row[1] - row[2]) for row in read_coded(path, 3))


def run_static(params, folder, tos=32, tmsb=8):
    """Settled transfer of every code, after the held codes agree with settled()."""
    check_trims(tos, tmsb)
    prepare(params, folder)
    simulate("static", folder, tos, tmsb, ["model_static.txt", "model_conductance.txt", "model_hold.txt"])
    error = hold_error(os.path.join(folder, "model_hold.txt"))
    if error > HOLD_LIMIT_V:
        raise ModelError(f"held output is {error * 1e6:.3g} uV off settled()")
    return read_transfer(os.path.join(folder, "model_static.txt"))


def tone_record(params, folder, tos=32, tmsb=8, codes=None):
    """Period means of the tone bench, of its own sine or of the given codes, with their codes."""
    check_trims(tos, tmsb)
    prepare(params, folder)
    plusargs = []
    if codes is not None:
        with open(os.path.join(folder, "tone_codes.txt"), "w") as handle:
            handle.write("".join(f"{code}\n" for code in codes))
        plusargs.append("+codes=tone_codes.txt")
    simulate("tone", folder, tos, tmsb, ["model_tone.txt"], plusargs)
    try:
        times, means, played = spectrum.read_record(os.path.join(folder, "model_tone.txt"))
        spectrum.sample_rate(times)
    except spectrum.SpectrumError as error:
        raise ModelError(f"model_tone.txt: {error}")
    if codes is not None and played != list(codes):
        raise ModelError("model_tone.txt: the bench played other codes than it was given")
    return means, played


def run_tone(params, folder, tos=32, tmsb=8):
    tone_record(params, folder, tos, tmsb)
    try:
        return spectrum.tone_sfdr(os.path.join(folder, "model_tone.txt"))
    except spectrum.SpectrumError as error:
        raise ModelError(f"model_tone.txt: {error}")


def run_step(params, folder, tos=32, tmsb=8):
    """Waveform of the step bench as times and volts."""
    check_trims(tos, tmsb)
    prepare(params, folder)
    simulate("step", folder, tos, tmsb, ["model_step.txt"])
    try:
        rows = dacmeas.read_columns(os.path.join(folder, "model_step.txt"), 2)
    except dacmeas.MeasureError as error:
        raise ModelError(str(error))
    return [row[0] for row in rows], [row[1] for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--tos", type=int, default=32, help="offset trim code (default 32)")
    parser.add_argument("--tmsb", type=int, default=8, help="MSB trim code (default 8)")
    args = parser.parse_args(argv)
    try:
        volts = run_static(args.params, args.out, args.tos, args.tmsb)
        inl_value, inl_code = dacmeas.worst(dacmeas.inl(volts))
        dnl_value, dnl_step = dacmeas.worst(dacmeas.dnl(volts))
        value, carrier, spur = run_tone(args.params, args.out, args.tos, args.tmsb)
    except (ModelError, dacmeas.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dacmeas.figure("sfdr_dbc", value)
    dacmeas.figure("sfdr_carrier_mhz", carrier * 1e-6)
    dacmeas.figure("sfdr_spur_mhz", spur * 1e-6)
    dacmeas.figure("inl_model_lsb", abs(inl_value))
    dacmeas.figure("inl_model_at_code", inl_code)
    dacmeas.figure("dnl_model_lsb", abs(dnl_value))
    dacmeas.figure("dnl_model_at_code", dnl_step + 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
