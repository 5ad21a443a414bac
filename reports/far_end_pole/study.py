import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = os.path.join(HERE, os.environ.get("DECKDIR", "decks"))
R_LINE = 1340.0
C_LINE = 127e-15
RC = R_LINE * C_LINE
SECTIONS = int(os.environ.get("SECTIONS", "1000"))
TSTEP = os.environ.get("TSTEP", "0.01p")
TMAX = os.environ.get("TMAX", "0.05p")


def ladder(load):
    # trapezoidal ladder: half sections of capacitance at both ends
    n = SECTIONS
    g = n / R_LINE
    cap = np.full(n + 1, C_LINE / n)
    cap[0] = cap[-1] = C_LINE / (2 * n)
    cap[-1] += load
    return g, cap


def moments_numpy(load, order=3):
    g, cap = ladder(load)
    n = SECTIONS
    main = np.full(n, 2 * g)
    main[-1] = g
    dense = np.diag(main) + np.diag(np.full(n - 1, -g), 1) + np.diag(np.full(n - 1, -g), -1)
    c_nodes = cap[1:]
    v = np.ones(n)
    y = [cap.sum()]
    m = [1.0]
    for _ in range(order):
        v = -np.linalg.solve(dense, c_nodes * v)
        y.append(float(c_nodes @ v))
        m.append(float(v[-1]))
    return y, m


def pi_values(load):
    y, m = moments_numpy(load)
    y1, y2, y3 = y[0], y[1], y[2]
    c_far = y2 ** 2 / y3
    c_near = y1 - c_far
    r_pi = -(y3 ** 2) / y2 ** 3
    tau = -m[1]
    b1 = -m[1]
    b2 = m[1] ** 2 - m[2]
    disc = b1 ** 2 - 4 * b2
    if disc < 0:
        raise RuntimeError("complex two-pole fit for load %g" % load)
    t1 = (b1 + math.sqrt(disc)) / 2
    t2 = (b1 - math.sqrt(disc)) / 2
    return dict(y=y, m=m, c_near=c_near, c_far=c_far, r_pi=r_pi, tau=tau, b1=b1, b2=b2, t1=t1, t2=t2)


def driver(rs, node, tag):
    if rs == 0:
        return "vs%s in %s 0\n" % (tag, node)
    return "rs%s in %s %.6g\n" % (tag, node, rs)


def filters(src, tag, p):
    # ideal buffers into RC stages: one pole at the Elmore delay, and two real poles from b1, b2
    return (
        "e1%s b1%s 0 %s 0 1\nr1%s b1%s sp%s 1k\nc1%s sp%s 0 %.9g\n" % (tag, tag, src, tag, tag, tag, tag, tag, p["tau"] / 1e3)
        + "e2%s b2%s 0 %s 0 1\nr2%s b2%s x2%s 1k\nc2%s x2%s 0 %.9g\n" % (tag, tag, src, tag, tag, tag, tag, tag, p["t1"] / 1e3)
        + "e3%s b3%s 0 x2%s 0 1\nr3%s b3%s tp%s 1k\nc3%s tp%s 0 %.9g\n" % (tag, tag, tag, tag, tag, tag, tag, tag, p["t2"] / 1e3)
    )


def measures(nodes):
    text = ""
    for node in nodes:
        text += "meas tran d_%s trig v(in) val=0.5 rise=1 targ v(%s) val=0.5 rise=1\n" % (node, node)
        text += "meas tran s_%s trig v(%s) val=0.2 rise=1 targ v(%s) val=0.8 rise=1\n" % (node, node, node)
    return text


def control(nodes, tstop):
    return (
        ".control\nset num_threads=1\nset noaskquit\n"
        + "tran %s %s 0 %s\n" % (TSTEP, tstop, TMAX)
        + measures(nodes)
        + ".endc\n.end\n"
    )


def full_deck(rs, load, p, tstop):
    g, cap = ladder(load)
    n = SECTIONS
    text = "* full line rs=%g cl=%g sections=%d\n" % (rs, load, n)
    text += "vin in 0 pwl(0 0 0.1p 1)\n" + driver(rs, "n0", "")
    for i in range(1, n + 1):
        text += "r%d n%d n%d %.9g\n" % (i, i - 1, i, R_LINE / n)
    for i in range(n + 1):
        text += "c%d n%d 0 %.9g\n" % (i, i, cap[i])
    text += "ef far 0 n%d 0 1\nrfar far 0 1meg\n" % n
    text += filters("n0", "f", p)
    text += ".options reltol=1e-5 abstol=1e-15 vntol=1e-9\n"
    return text + control(["n0", "far", "spf", "tpf"], tstop)


def pi_deck(rs, load, p, tstop):
    text = "* pi model rs=%g cl=%g\n" % (rs, load)
    text += "vin in 0 pwl(0 0 0.1p 1)\n"
    for tag, c_near, c_far in (("a", p["c_near"], p["c_far"]), ("s", p["c_far"], p["c_near"])):
        text += driver(rs, "near" + tag, tag)
        text += "cn%s near%s 0 %.9g\nrp%s near%s farpi%s %.9g\ncf%s farpi%s 0 %.9g\n" % (
            tag, tag, c_near, tag, tag, tag, p["r_pi"], tag, tag, c_far)
        text += filters("near" + tag, tag, p)
    text += ".options reltol=1e-5 abstol=1e-15 vntol=1e-9\n"
    return text + control(["neara", "farpia", "spa", "tpa", "nears", "sps", "tps"], tstop)


def run(path):
    out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = path[:-4] + ".log"
    with open(log, "w") as f:
        f.write(out.stdout + out.stderr)
    values = {}
    for line in out.stdout.splitlines():
        hit = re.match(r"^\s*([ds]_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if hit:
            values[hit.group(1)] = float(hit.group(2))
    return values


def main():
    os.makedirs(DECKS, exist_ok=True)
    rows = []
    for load in (0.0, 10e-15):
        p = pi_values(load)
        print("CL=%g y=%s m=%s" % (load, p["y"], p["m"]))
        print("  c_near=%.4g (C/6=%.4g) c_far=%.4g r_pi=%.5g (12R/25=%.5g) tau=%.5g b2=%.4g t1=%.4g t2=%.4g" % (
            p["c_near"], C_LINE / 6, p["c_far"], p["r_pi"], 12 * R_LINE / 25, p["tau"], p["b2"], p["t1"], p["t2"]))
        for rs in (500.0, 0.0, 200.0):
            tstop = "3n"
            name = "rs%d_cl%dff" % (rs, round(load * 1e15))
            full_path = os.path.join(DECKS, "full_%s.cir" % name)
            pi_path = os.path.join(DECKS, "pi_%s.cir" % name)
            with open(full_path, "w") as f:
                f.write(full_deck(rs, load, p, tstop))
            with open(pi_path, "w") as f:
                f.write(pi_deck(rs, load, p, tstop))
            full = run(full_path)
            red = run(pi_path)
            rows.append(dict(rs=rs, load=load, full=full, red=red, p=p))
            print(name, full, red)
            sys.stdout.flush()
    import json
    with open(os.path.join(HERE, os.environ.get("RESULTS", "results_%d.json" % SECTIONS)), "w") as f:
        json.dump([dict(rs=r["rs"], load=r["load"], full=r["full"], red=r["red"],
                        pi={k: v for k, v in r["p"].items()}) for r in rows], f, indent=1)


if __name__ == "__main__":
    main()
