import json
from collections import Counter
d = json.load(open("figures.json"))
f = {c: Counter(v) for c, v in d["figures"].items()}
H = 3600
def wall(cpu): return cpu / (8 * 0.95) / H
cells = list(f)
print("| Cell | One sample (CPU s) | Monte Carlo | Sensitivity | Midpoints, two devices | Midpoints, middle-row pick | Midpoints, every device | Second seed | Sum with the pick |")
print("|---|---|---|---|---|---|---|---|---|")
tot = Counter()
for c in cells:
    x = f[c]
    s = x["mc_cpu"] + x["sens_cpu"] + x["mid_proxy_cpu"] + x["seed_cpu"]
    print(f"| {c} | {x['mc_cpu']/200:.0f} | {x['mc_cpu']/H:.2f} | {x['sens_cpu']/H:.2f} | {x['mid_two_cpu']/H:.2f} | {x['mid_proxy_cpu']/H:.2f} | {x['mid_all_cpu']/H:.2f} | {x['seed_cpu']/H:.2f} | {s/H:.2f} |")
    for k in ("mc_cpu","sens_cpu","mid_two_cpu","mid_proxy_cpu","mid_all_cpu","seed_cpu"): tot[k]+=x[k]
    tot["sum"]+=s
print(f"| all | {tot['mc_cpu']/200:.0f} | {tot['mc_cpu']/H:.2f} | {tot['sens_cpu']/H:.2f} | {tot['mid_two_cpu']/H:.2f} | {tot['mid_proxy_cpu']/H:.2f} | {tot['mid_all_cpu']/H:.2f} | {tot['seed_cpu']/H:.2f} | {tot['sum']/H:.2f} |")
print()
print("| Part | Transients | ngspice CPU (h) | Wall on 8 cores (h) |")
print("|---|---|---|---|")
names = [("mc","Monte Carlo, 6 by 6"),("sens","Sensitivity at the grid points"),("mid_two","Midpoints, two devices"),("mid_proxy","Midpoints, middle-row pick"),("mid_all","Midpoints, every device"),("seed","Second seed, five cells"),("mc3","Monte Carlo, 3 by 3")]
T = Counter()
for c in cells:
    for k in ("mc","sens","mid_two","mid_proxy","mid_all","seed","mc3"):
        T[k+"_t"] += f[c][k+"_transients"]; T[k+"_c"] += f[c][k+"_cpu"]
for k, n in names:
    print(f"| {n} | {T[k+'_t']:,.0f} | {T[k+'_c']/H:.1f} | {wall(T[k+'_c']):.1f} |".replace(",", " "))
for label, k in (("two devices","mid_two"),("middle-row pick","mid_proxy"),("every device","mid_all")):
    t = T["mc_t"]+T["sens_t"]+T["seed_t"]+T[k+"_t"]; c = T["mc_c"]+T["sens_c"]+T["seed_c"]+T[k+"_c"]
    print(f"| Whole run, midpoints {label} | {t:,.0f} | {c/H:.1f} | {wall(c):.1f} |".replace(",", " "))
print()
fa = f["fa_1"]
for k in ("mid_two","mid_proxy","mid_all"):
    fsum = fa["mc_cpu"]+fa["sens_cpu"]+fa[k+"_cpu"]+fa["seed_cpu"]
    whole = T["mc_c"]+T["sens_c"]+T["seed_c"]+T[k+"_c"]
    print(k, "fa_1", round(fsum/H,1), "share", round(fsum/whole,3), "nine", round((whole-fsum)/H,1), "wall nine", round(wall(whole-fsum),2))
nine_mc = (T["mc_c"]-fa["mc_cpu"])
print("nine mc", round(nine_mc/H,1), round(wall(nine_mc),2))
