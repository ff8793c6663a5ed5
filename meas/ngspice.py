"""ngspice runs for the measurement code."""

import os
import pathlib
import re
import subprocess

FAILURE = re.compile(r"^\s*(error|fatal)\b|^\s*error:|timestep too small|simulation\(s\) aborted|"
                     r"unable to open input file|no such command|undefined parameter", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def kit():
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set, so the IHP SG13G2 models can't be found")
    return pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2")


def tt_header(temp=27, vdd=2.5, vddd=1.2):
    """Model lines and conditions of the typical corner, for runs outside signoff."""
    libraries = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ")]
    models = kit() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / name} {section}" for name, section in libraries]
    lines += [".option reltol=1e-4", f".temp {temp:g}", f".param vdd={vdd:g}", f".param vddd={vddd:g}"]
    return "\n".join(lines) + "\n"


def environment(folder):
    """The environment for ngspice, with a start-up file of our own where signoff gave none."""
    settings = dict(os.environ)
    settings.setdefault("PDK", "ihp-sg13g2")
    if "SPICE_USERINIT_DIR" not in settings:
        osdi = sorted((kit() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in osdi]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        settings["SPICE_USERINIT_DIR"] = str(folder)
    return settings


def run(deck, folder, minutes=20):
    """Run a deck in batch mode in its folder and return the log. Any failure raises SimulationError."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(folder),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {minutes} minutes on {deck}") from None
    log.write_text(done.stdout)
    if failure := FAILURE.search(done.stdout):
        line = done.stdout[failure.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"ngspice reported '{line}'; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode}; see {log}")
    return done.stdout
