"""ngspice runs for command benches"""
import os
import subprocess
import sys
import threading

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimError(RuntimeError):
    pass


def corner():
    """The corner signoff set for this run, from its environment."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    miss = [k for k in need if not os.environ.get(k)]
    if miss:
        raise SimError("not run by signoff: %s unset" % ", ".join(miss))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "root": os.getcwd(),
    }


def kit():
    """The IHP SG13G2 kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is unset: point it at the folder that holds ihp-sg13g2")
    path = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(path):
        raise SimError("no ihp-sg13g2 kit under PDK_ROOT (%s)" % root)
    return path


def prepare(folder):
    """A run folder with the kit's compiled device models named in .spiceinit."""
    osdi = os.path.join(kit(), "libs.tech/ngspice/osdi")
    os.makedirs(folder, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += ["osdi %s" % os.path.join(osdi, f) for f in OSDI]
    text = "\n".join(lines) + "\n"
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == text:
                return

    # replace the file whole: an ngspice of a parallel part may be reading it
    tmp = "%s.%d.%d" % (path, os.getpid(), threading.get_ident())
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


CPU_SECONDS = {}


def say(line):
    """One progress line in one write, so lines of parallel runs never interleave."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


# MEGDEL_SIM_JOBS caps the ngspice runs a bench keeps going at once (default: no cap)
_JOBS = threading.BoundedSemaphore(int(os.environ.get("MEGDEL_SIM_JOBS", "0")) or 1000)


def run(deck_text, folder, name, timeout_s=3600):
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch mode, return its standard output.

    Standard output goes to NAME.log and standard error to NAME.err. They are kept apart because
    ngspice writes notes to stderr in the middle of an echoed line ('cp tr' + 'Note: Starting
    dynamic gmin stepping'), and a caller parses echoed values from stdout alone."""
    prepare(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    log = os.path.join(folder, name + ".log")
    err = os.path.join(folder, name + ".err")
    with _JOBS, open(log, "w") as out_file, open(err, "w") as err_file:
        say("# %s: ngspice started" % name)
        proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out_file,
                                stderr=err_file)
        timer = threading.Timer(timeout_s, proc.kill)
        timer.start()
        _, status, usage = os.wait4(proc.pid, 0)
        timed_out = not timer.is_alive()
        timer.cancel()
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    say("# %s: ngspice ended after %.1f CPU-minutes" % (name, CPU_SECONDS[name] / 60))
    if timed_out:
        raise SimError("%s: ngspice timed out after %d s" % (name, timeout_s))
    with open(log) as f:
        out = f.read()
    with open(err) as f:
        errors = f.read()
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SimError("%s: ngspice exited %d (see %s.log and %s.err)" % (name, code, name, name))
    check_output(name, out, errors)
    return out


def check_output(name, out, errors):
    """Raise on an error line in either stream of one run.

    A `stop when` condition ends a transient on purpose: ngspice then prints "condition met:
    stop" before "tran simulation interrupted". Any other interruption is a failure."""
    stopped = "condition met: stop" in out or "condition met: stop" in errors
    for line in (out + "\n" + errors).splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "aborted" in low or (
                "simulation interrupted" in low and not stopped):
            raise SimError("%s: %s" % (name, line.strip()))


def read_raw(path):
    """Vectors of an ngspice binary raw file (one real transient plot) as {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    i = 0
    while i < len(head):
        line = head[i]
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(nvar):
                names.append(head[i + 1 + j].split()[1].lower())
            i += nvar
        i += 1
    if nvar is None or npts is None:
        raise SimError("%s: not an ngspice binary raw file" % path)
    arr = np.frombuffer(data[head_end:head_end + 8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        raise SimError("%s: raw file cut short" % path)
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k] for k, n in enumerate(names)}


def edges(t, x, level, rising=True):
    """Times where X crosses LEVEL (rising or falling), by linear interpolation."""
    above = x > level
    if rising:
        idx = np.where(~above[:-1] & above[1:])[0]
    else:
        idx = np.where(above[:-1] & ~above[1:])[0]
    x0, x1 = x[idx], x[idx + 1]
    return t[idx] + (level - x0) / (x1 - x0) * (t[idx + 1] - t[idx])


def figure(name, value, fmt="%.6g"):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimError("figure %s has no value" % name)
    print(("%s = " + fmt) % (name, value), flush=True)
