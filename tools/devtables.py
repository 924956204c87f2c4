"""Device tables at the typical corner: npn13G2 fT and CML delay, sg13_lv gm/ID.

python3 tools/devtables.py writes doc/tables/npn13g2_ft.csv, lv_nmos_gmid.csv and lv_pmos_gmid.csv.
It exits non-zero when ngspice fails or returns no data.
"""
import os
import shutil
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "devtables")
TABLES = os.path.join(ROOT, "doc", "tables")
KIT = "ihp-sg13g2"
TEMPERATURE = 27

HBT_CURRENTS = numpy.geomspace(0.1e-3, 6e-3, 15)
HBT_PEAK_SEARCH = numpy.geomspace(0.5e-3, 8e-3, 29)
HBT_VCE = 1.0
CML_SWING = 0.3
CML_VCC = 2.5

MOS_LENGTHS = (0.13, 0.5, 1.0)
MOS_VGS = numpy.round(numpy.arange(0.2, 1.2001, 0.1), 3)
MOS_VDS = 0.6
MOS_WIDTH = 1.0
MOS_FREQUENCY = 100e6


class SimulationError(Exception):
    pass


def models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    directory = os.path.join(pdk_root, KIT, "libs.tech", "ngspice")
    if not os.path.isdir(directory):
        raise SimulationError(f"no ngspice kit files in {directory}")
    return directory


def header(corner_libs):
    directory = os.path.join(models(), "models")
    lines = ["* devtables"]
    for library, section in corner_libs:
        lines.append(f".lib {os.path.join(directory, library)} {section}")
    lines.append(f".temp {TEMPERATURE}")
    return "\n".join(lines) + "\n"


def run(name, body, outputs):
    """Runs one deck in build/devtables/NAME and returns the raw files it wrote, by name."""
    folder = os.path.join(WORK, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(models(), ".spiceinit"), os.path.join(folder, ".spiceinit"))
    for output in outputs:
        path = os.path.join(folder, output + ".raw")
        if os.path.exists(path):
            os.remove(path)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as file:
        file.write(body)
    environment = dict(os.environ, PDK=KIT)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}, see run.log beside it")
    return {output: read_ascii_raw(os.path.join(folder, output + ".raw")) for output in outputs}


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file with one plot, by lower-case name (complex when flagged)."""
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    with open(path) as file:
        lines = file.read().splitlines()
    fields = {}
    names = []
    start = None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(fields["No. Variables"])
            names = [entry.split()[1].lower() for entry in lines[number + 1:number + 1 + count]]
        elif line.startswith("Values:"):
            start = number + 1
            break
        else:
            key, colon, value = line.partition(":")
            if colon:
                fields[key.strip()] = value.strip()
    if start is None or not names:
        raise SimulationError(f"{path}: no data")
    points = int(fields["No. Points"])
    complex_data = "complex" in fields.get("Flags", "")
    tokens = " ".join(lines[start:]).split()
    per_point = len(names) + 1
    if points < 1 or len(tokens) < points * per_point:
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {len(names)} vectors")
    table = []
    for point in range(points):
        row = tokens[point * per_point + 1:(point + 1) * per_point]
        if complex_data:
            table.append([complex(*map(float, value.split(","))) for value in row])
        else:
            table.append([float(value) for value in row])
    table = numpy.array(table)
    if not numpy.all(numpy.isfinite(table)):
        raise SimulationError(f"{path}: data is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def hbt_dc():
    """Collector current against Vbe at Vce = HBT_VCE."""
    body = header([("cornerHBT.lib", "hbt_typ")]) + f"""
xq c b 0 0 npn13G2 Nx=1
vc c 0 {HBT_VCE}
vb b 0 0.8
.control
set num_threads=1
set filetype=ascii
dc vb 0.6 1.25 0.5m
write dc.raw v(b) i(vc)
.endc
.end
"""
    data = run("npn_dc", body, ["dc"])["dc"]
    vbe = data["v(b)"]
    collector = -data["i(vc)"]
    if collector[-1] < 1.2 * HBT_PEAK_SEARCH[-1] or numpy.any(numpy.diff(collector) <= 0):
        raise SimulationError("npn13G2 dc sweep does not cover the currents or is not monotonic")
    return vbe, collector


def vbe_at(currents, vbe, collector):
    return numpy.interp(numpy.log(currents), numpy.log(collector), vbe)


def hbt_ac(currents, bias):
    """gm at 100 MHz and fT from h21 of npn13G2 Nx=1 at the given base voltages."""
    lines = []
    for index, voltage in enumerate(bias):
        lines += [
            f"* {currents[index] * 1e3:.4f} mA",
            f"xh{index} ch{index} bh{index} 0 0 npn13G2 Nx=1",
            f"vch{index} ch{index} 0 {HBT_VCE}",
            f"vbh{index} sh{index} 0 {voltage:.6f}",
            # choke: dc bias without loading the ac base current
            f"lh{index} sh{index} bh{index} 10",
            f"ih{index} 0 bh{index} dc 0 ac 1",
            f"xg{index} cg{index} bg{index} 0 0 npn13G2 Nx=1",
            f"vcg{index} cg{index} 0 {HBT_VCE}",
            f"vbg{index} bg{index} 0 {voltage:.6f} ac 1",
        ]
    gain = " ".join(f"i(vch{index})" for index in range(len(bias)))
    transfer = " ".join(f"i(vcg{index})" for index in range(len(bias)))
    body = header([("cornerHBT.lib", "hbt_typ")]) + "\n".join(lines) + f"""
.control
set num_threads=1
set filetype=ascii
op
write op.raw {transfer}
ac dec 40 10meg 2t
write h21.raw {gain}
ac lin 1 100meg 100meg
write gm.raw {transfer}
.endc
.end
"""
    data = run("npn_ac", body, ["op", "h21", "gm"])
    frequency = data["h21"]["frequency"].real
    collector = numpy.array([-data["op"][f"i(vcg{index})"][0] for index in range(len(bias))])
    gm = numpy.array([-data["gm"][f"i(vcg{index})"][0].real for index in range(len(bias))])
    ft = numpy.array([transit_frequency(frequency, numpy.abs(data["h21"][f"i(vch{index})"]))
                      for index in range(len(bias))])
    return collector, gm, ft


def transit_frequency(frequency, h21, level=10.0):
    """fT as level times the frequency where |h21| falls through level (the -20 dB/decade region)."""
    below = numpy.nonzero(h21 < level)[0]
    if below.size == 0 or below[0] == 0:
        raise SimulationError(f"|h21| does not fall through {level} inside the sweep")
    upper = below[0]
    lower = upper - 1
    slope = (numpy.log(level) - numpy.log(h21[lower])) / (numpy.log(h21[upper]) - numpy.log(h21[lower]))
    crossing = numpy.exp(numpy.log(frequency[lower]) + slope * (numpy.log(frequency[upper]) - numpy.log(frequency[lower])))
    return level * crossing


def cml_delay(currents):
    """Delay of a one-stage npn13G2 CML buffer driving one like it, 0.3 V swing, per tail current."""
    lines = [f"vcc vcc 0 {CML_VCC}",
             f"vinp inp 0 pulse({CML_VCC - CML_SWING} {CML_VCC} 0.5n 20p 20p 1n 2n)",
             f"vinn inn 0 pulse({CML_VCC} {CML_VCC - CML_SWING} 0.5n 20p 20p 1n 2n)"]
    saved = []
    for index, current in enumerate(currents):
        load = CML_SWING / current
        previous = ("inp", "inn")
        for stage in range(3):
            p, n, tail = f"s{index}_{stage}p", f"s{index}_{stage}n", f"t{index}_{stage}"
            lines += [
                f"xa{index}_{stage} {n} {previous[0]} {tail} 0 npn13G2 Nx=1",
                f"xb{index}_{stage} {p} {previous[1]} {tail} 0 npn13G2 Nx=1",
                f"rp{index}_{stage} vcc {p} {load:.4g}",
                f"rn{index}_{stage} vcc {n} {load:.4g}",
                f"it{index}_{stage} {tail} 0 {current:.6g}",
            ]
            previous = (p, n)
        saved += [f"v(s{index}_0p)", f"v(s{index}_0n)", f"v(s{index}_1p)", f"v(s{index}_1n)"]
    body = header([("cornerHBT.lib", "hbt_typ")]) + "\n".join(lines) + f"""
.control
set num_threads=1
set filetype=ascii
tran 0.2p 2.4n 0 0.2p
write tran.raw {" ".join(saved)}
.endc
.end
"""
    data = run("npn_cml", body, ["tran"])["tran"]
    time = data["time"]
    delays = []
    for index in range(len(currents)):
        into = data[f"v(s{index}_0p)"] - data[f"v(s{index}_0n)"]
        out = data[f"v(s{index}_1p)"] - data[f"v(s{index}_1n)"]
        first, second = zero_crossings(time, into), zero_crossings(time, out)
        if len(first) != 2 or len(second) != 2:
            raise SimulationError(f"CML buffer at {currents[index] * 1e3:.3f} mA did not switch twice")
        delays.append(numpy.mean(second - first))
    return numpy.array(delays)


def zero_crossings(time, value):
    sign = numpy.signbit(value)
    index = numpy.nonzero(sign[:-1] != sign[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def npn_table():
    vbe, collector = hbt_dc()
    points = numpy.concatenate([HBT_CURRENTS, HBT_PEAK_SEARCH])
    bias = vbe_at(points, vbe, collector)
    measured, gm, ft = hbt_ac(points, bias)
    count = len(HBT_CURRENTS)
    if numpy.any(numpy.abs(measured / points - 1) > 0.02):
        raise SimulationError("npn13G2 operating points miss their currents by more than 2 %")
    peak = count + int(numpy.argmax(ft[count:]))
    if peak in (count, len(points) - 1):
        raise SimulationError("peak fT lies at the edge of the search range")
    delay = cml_delay(HBT_CURRENTS)
    rows = [(measured[i] * 1e3, bias[i], gm[i] * 1e3, ft[i] / 1e9, CML_SWING / HBT_CURRENTS[i], delay[i] * 1e12)
            for i in range(count)]
    comment = (f"# generated by tools/devtables.py at the typical corner (hbt_typ, {TEMPERATURE} C): npn13G2 Nx=1, "
               f"Vce = {HBT_VCE} V, gm at 100 MHz, fT = 10 x f at |h21| = 10, cml_delay_ps = one-stage buffer "
               f"into a like stage, {CML_SWING} V swing, bases at D level, tail = ic_ma, no wire load; peak fT {ft[peak] / 1e9:.0f} GHz "
               f"at {measured[peak] * 1e3:.2f} mA")
    write_table("npn13g2_ft.csv", comment, "ic_ma,vbe_v,gm_ms,ft_ghz,rl_ohm,cml_delay_ps",
                rows, ["{:.3f}", "{:.4f}", "{:.2f}", "{:.1f}", "{:.0f}", "{:.1f}"])
    return ft[peak], measured[peak]


def mos_table(kind):
    sign = 1 if kind == "nmos" else -1
    lines = []
    names = []
    for length in MOS_LENGTHS:
        for vgs in MOS_VGS:
            name = f"l{int(round(length * 1000))}v{int(round(vgs * 100))}"
            names.append((length, vgs, name))
            lines += [
                f"xm{name} d{name} g{name} 0 0 sg13_lv_{kind} w={MOS_WIDTH}u l={length}u",
                f"vg{name} g{name} 0 dc {sign * vgs:.3f} ac 1",
                f"vd{name} d{name} 0 {sign * MOS_VDS}",
            ]
    drains = " ".join(f"i(vd{name})" for _, _, name in names)
    gates = " ".join(f"i(vg{name})" for _, _, name in names)
    body = header([("cornerMOSlv.lib", "mos_tt")]) + "\n".join(lines) + f"""
.control
set num_threads=1
set filetype=ascii
op
write op.raw {drains}
ac lin 1 {MOS_FREQUENCY:g} {MOS_FREQUENCY:g}
write ac.raw {drains} {gates}
.endc
.end
"""
    data = run(f"lv_{kind}", body, ["op", "ac"])
    omega = 2 * numpy.pi * MOS_FREQUENCY
    rows = []
    for length, vgs, name in names:
        drain = abs(data["op"][f"i(vd{name})"][0])
        gm = abs(data["ac"][f"i(vd{name})"][0].real)
        cgg = abs(data["ac"][f"i(vg{name})"][0].imag) / omega
        if drain <= 0 or cgg <= 0:
            raise SimulationError(f"sg13_lv_{kind} {name}: no current or no gate capacitance")
        rows.append((length, vgs, drain / MOS_WIDTH * 1e6, gm / drain, gm / (2 * numpy.pi * cgg) / 1e9))
    comment = (f"# generated by tools/devtables.py at the typical corner (mos_tt, {TEMPERATURE} C): sg13_lv_{kind}, "
               f"W = {MOS_WIDTH:g} um, |Vds| = {MOS_VDS} V, magnitudes, gm and Cgg at {MOS_FREQUENCY / 1e6:g} MHz, "
               f"fT = gm/(2 pi Cgg)")
    write_table(f"lv_{kind}_gmid.csv", comment, "l_um,vgs_v,id_w_ua_um,gm_id_v,ft_ghz",
                rows, ["{:.2f}", "{:.2f}", "{:.3g}", "{:.2f}", "{:.3g}"])


def write_table(name, comment, columns, rows, formats):
    os.makedirs(TABLES, exist_ok=True)
    with open(os.path.join(TABLES, name), "w") as file:
        file.write(comment + "\n" + columns + "\n")
        for row in rows:
            file.write(",".join(form.format(value) for form, value in zip(formats, row)) + "\n")


def main():
    try:
        peak_ft, peak_current = npn_table()
        mos_table("nmos")
        mos_table("pmos")
    except (SimulationError, KeyError, ValueError, OSError) as error:
        print(f"devtables: {error}", file=sys.stderr)
        return 1
    print(f"devtables: wrote npn13g2_ft.csv, lv_nmos_gmid.csv, lv_pmos_gmid.csv in {TABLES}; "
          f"peak fT {peak_ft / 1e9:.0f} GHz at {peak_current * 1e3:.2f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
