#!/usr/bin/env python3
"""Supply bench: active power at tt and power-down current at ff_hot, from the analog path and the switched domain."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PD_KEPT = (0, 7)
PD_CARRIERS = (0.0, 0.4)
ACTIVE = {"kept": 3, "amp_active": 0.155, "amp_pd": 0.4}
CARRIER_STEP = "60p"
QUIET_STEP = "2n"


class SupplyError(Exception):
    pass


# READING

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|failed!")


def figures(text, names):
    """The named 'name = number' lines of a run, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SupplyError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SupplyError(f"{match.group(1)} is not a number: {match.group(2)}")
            if value != value or value in (float("inf"), float("-inf")):
                raise SupplyError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SupplyError(f"the run printed no {', '.join(missing)}")
    return found


def power_down(path, domain):
    """Power-down current and its parts.

    path maps (kept mode, carrier) to the analog path's current and domain maps a kept mode to the
    switched domain's, logic_if included. For each kept mode the greater carrier case counts, and
    the worst kept mode sets the figure.
    """
    if not path or not domain:
        raise SupplyError("no power-down run")
    worst = None
    for kept in sorted(domain):
        cases = [current for (mode, _), current in path.items() if mode == kept]
        if not cases:
            raise SupplyError(f"no analog run with mode {kept} kept")
        total = max(cases) + domain[kept]
        if worst is None or total > worst[0]:
            worst = (total, kept, max(cases), domain[kept])
    return worst


# RUNS

def run(deck, folder, header, netlist, name, params):
    """Runs a deck of benches/ with the corner's header and cells, and returns its log."""
    text = (ROOT / "benches" / deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [title, f".include {header}", f".include {netlist}", body.replace("\n.end\n", "\n")]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output, open(f"{log}.err", "w") as messages:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=messages,
                              timeout=1800)
    text = log.read_text() + Path(f"{log}.err").read_text()
    if done.returncode != 0:
        raise SupplyError(f"ngspice stopped with status {done.returncode}; see {log}")
    errors = [line for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise SupplyError(f"ngspice in {name}: {errors[0].strip()}")
    return text


def path_run(folder, header, netlist, kept, amp_active, amp_pd):
    name = f"path_m{kept}_c{round(1e3 * amp_pd)}"
    step = CARRIER_STEP if amp_active or amp_pd else QUIET_STEP
    params = {"kept": kept, "amp_active": amp_active, "amp_pd": amp_pd, "step_max": step}
    found = figures(run("supply_path.sp", folder, header, netlist, name, params),
                    ["active_path_uw", "active_logic_uw", "path_na", "logic_na", "kept_read"])
    if round(found["kept_read"]) != kept:
        raise SupplyError(f"{name}: the keeper holds mode {found['kept_read']:g}, not {kept}")
    return name, found


def domain_run(folder, header, netlist, kept, active):
    name = "domain_active" if active else f"domain_m{kept}"
    names = (["domain_active_uw", "vdd_ctrl_drop_mv", "ramp_ns", "sleep_ns", "first_valid_ns"] if active
             else ["domain_na", "cells_na", "header_na", "vdd_ctrl_mv", "kept_read"])
    found = figures(run("supply_domain.sp", folder, header, netlist, name, {"kept": kept, "active": int(active)}),
                    names)
    if not active and round(found["kept_read"]) != kept:
        raise SupplyError(f"{name}: the keeper holds mode {found['kept_read']:g}, not {kept}")
    return name, found


# COMMAND

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--domain-active"]):
        print(f"supply: unknown arguments {argv}", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"supply: {error} is not set", file=sys.stderr)
        return 1
    try:
        if argv:
            # the switched domain's wake and active run alone, at any corner: a record, not a row
            name, domain = domain_run(folder, header, netlist, 0, True)
            for key, value in domain.items():
                print(f"{key} = {value:.6g}")
        elif corner == "tt":
            name, path = path_run(folder, header, netlist, **ACTIVE)
            name, domain = domain_run(folder, header, netlist, 0, True)
            for key, value in list(path.items())[:2] + list(domain.items()):
                print(f"{key} = {value:.6g}")
            print(f"active_uw = {path['active_path_uw'] + domain['domain_active_uw']:.6g}")
        elif corner == "ff_hot":
            path = {}
            domain = {}
            for kept in PD_KEPT:
                for carrier in PD_CARRIERS:
                    name, found = path_run(folder, header, netlist, kept, 0.0, carrier)
                    path[kept, carrier] = found["path_na"]
                    print(f"{name}_na = {found['path_na']:.6g}")
                name, found = domain_run(folder, header, netlist, kept, False)
                domain[kept] = found["domain_na"]
                for key in ("domain_na", "cells_na", "header_na", "vdd_ctrl_mv"):
                    print(f"{name}_{key} = {found[key]:.6g}")
            total, kept, analog, switched = power_down(path, domain)
            print(f"pd_kept_mode = {kept}")
            print(f"pd_path_na = {analog:.6g}")
            print(f"pd_domain_na = {switched:.6g}")
            print(f"pd_na = {total:.6g}")
        else:
            raise SupplyError(f"no supply run is defined at corner {corner}")
    except (SupplyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
