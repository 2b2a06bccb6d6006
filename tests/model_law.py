"""The model's static law in Python, an independent copy for the tests of the model and the bist bench."""
from pathlib import Path

INFORMATIONAL = ("corner", "sample", "source")


def bessel_i0(x):
    quarter = x * x / 4.0
    term = total = 1.0
    j = 1
    while term > 1e-17 * total:
        term *= quarter / (j * j)
        total += term
        j += 1
    return total


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or words[0] in INFORMATIONAL:
            continue
        params[words[0]] = float(words[1])
    return params


def compressed(params, linear):
    power = params["sat_power"]
    return linear / (1.0 + (linear / params["sat_v"]) ** power) ** (1.0 / power)


def static_out(params, mode, amplitude):
    drive = params["k"] * (1.0 + params["dibl"] * params["drain_share"]) * amplitude / params["n_vt_rf_v"]
    return compressed(params, params[f"base{mode}_v"] * bessel_i0(drive) ** (params["n_vt_rf_v"] / params["n_vt_v"]))
