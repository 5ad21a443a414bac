import json
RC = 1340 * 127e-15
rows = json.load(open("results_1000.json"))
def ps(x): return "%.1f" % (x * 1e12)
def rc(x): return "%.3f" % (x / RC)
def err(a, b): return "%+.1f" % (100 * (a / b - 1))
out = []
out.append("| Rs (Ohm) | CL (fF) | full d50 ps (RC) | full slew ps (RC) | 1-pole d50 ps (RC) | 1-pole slew ps (RC) | 1-pole d50 err % | 1-pole slew err % | swapped d50 err % | swapped slew err % | 2-pole d50 ps | 2-pole slew ps | 2-pole d50 err % | 2-pole slew err % |")
out.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
for r in rows:
    f, p = r["full"], r["red"]
    out.append("| %d | %d | %s (%s) | %s (%s) | %s (%s) | %s (%s) | %s | %s | %s | %s | %s | %s | %s | %s |" % (
        r["rs"], round(r["load"] * 1e15),
        ps(f["d_far"]), rc(f["d_far"]), ps(f["s_far"]), rc(f["s_far"]),
        ps(p["d_spa"]), rc(p["d_spa"]), ps(p["s_spa"]), rc(p["s_spa"]),
        err(p["d_spa"], f["d_far"]), err(p["s_spa"], f["s_far"]),
        err(p["d_sps"], f["d_far"]), err(p["s_sps"], f["s_far"]),
        ps(p["d_tpa"]), ps(p["s_tpa"]), err(p["d_tpa"], f["d_far"]), err(p["s_tpa"], f["s_far"])))
out.append("")
out.append("| Rs (Ohm) | CL (fF) | full near d50 ps | pi near d50 ps | swapped near d50 ps | full near slew ps | pi near slew ps | pi near slew err % | swapped near slew ps | swapped near slew err % |")
out.append("|---|---|---|---|---|---|---|---|---|---|")
for r in rows:
    f, p = r["full"], r["red"]
    out.append("| %d | %d | %s | %s | %s | %s | %s | %s | %s | %s |" % (
        r["rs"], round(r["load"] * 1e15), ps(f["d_n0"]), ps(p["d_neara"]), ps(p["d_nears"]),
        ps(f["s_n0"]), ps(p["s_neara"]), err(p["s_neara"], f["s_n0"]) if r["rs"] else "(step)",
        ps(p["s_nears"]), err(p["s_nears"], f["s_n0"]) if r["rs"] else "(step)"))
out.append("")
out.append("| Rs (Ohm) | CL (fF) | 1-pole on full near end: d50 err % | slew err % | 2-pole on full near end: d50 err % | slew err % | pi far node: d50 err % | slew err % |")
out.append("|---|---|---|---|---|---|---|---|")
for r in rows:
    f, p = r["full"], r["red"]
    out.append("| %d | %d | %s | %s | %s | %s | %s | %s |" % (
        r["rs"], round(r["load"] * 1e15),
        err(f["d_spf"], f["d_far"]), err(f["s_spf"], f["s_far"]),
        err(f["d_tpf"], f["d_far"]), err(f["s_tpf"], f["s_far"]),
        err(p["d_farpia"], f["d_far"]), err(p["s_farpia"], f["s_far"])))
out.append("")
out.append("| CL (fF) | c_near fF | c_far fF | r_pi Ohm | Elmore tau ps | b1 ps | b2 ps^2 | poles t1, t2 ps |")
out.append("|---|---|---|---|---|---|---|---|")
seen = set()
for r in rows:
    q = r["pi"]
    if r["load"] in seen: continue
    seen.add(r["load"])
    out.append("| %d | %.3f | %.3f | %.2f | %.2f | %.2f | %.1f | %.2f, %.2f |" % (
        round(r["load"] * 1e15), q["c_near"] * 1e15, q["c_far"] * 1e15, q["r_pi"], q["tau"] * 1e12,
        q["b1"] * 1e12, q["b2"] * 1e24, q["t1"] * 1e12, q["t2"] * 1e12))
print("\n".join(out))
