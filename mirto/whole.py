"""Whole-circuit decks: the MIRTO top (spice/mirto.spice: power-on reset, the logic's gate netlist
in d_cosim, drivers, every analog block) from a VDD ramp, with the bench's pins.

The bench around the macro: VDD ramps 0 to {vdd} in 100 ns (the divider load has a supply of its
own, so that i(vdd) is the macro's alone); ibias 50 uA through 1 Mohm || 1 pF; the divider's own
100 uA; Vtune through 10 kohm with 1 pF; en, band and trim through 1 kohm with 100 ps edges.
Integration: trapezoidal, reltol 2.5e-4 and trtol 8 (ngspice lowers trtol to 1 wherever an
XSPICE device such as d_cosim sits, unless `set xtrtol` says otherwise), so that the truncation
bound trtol * reltol = 2e-3 leaves the step at the plan's bound STEP while oscillating (25
points a period at 5 GHz). Tested on the start-up deck (tt, code 15, 350 ns after en, extracted
core): gear at reltol 5e-4 and trtol 1 (the earlier setting) took 129.7 k points with 21 k
rejected and read the carrier 4.4833 GHz; trap at 5e-4 / 1: 108.8 k, 4.4938 GHz; this setting:
81.4 k points, 35 rejected, 4.4871 GHz; t90 within 0.3 ns of each other (doc/failures.md 60).
"""
from . import vco

EDGE = 100e-12
STEP = 8e-12
RELTOL, TRTOL = 2.5e-4, 8
T_RAMP = 100e-9
T_EN = 300e-9      # first enable: within 300 ns of the ramp's start (the reset releases before)


def pwl(levels, vdd):
    """PWL text from [(time, 0|1), ...] with 100 ps edges, starting at 0 V."""
    points, last = ["0 0"], 0
    for time, level in levels:
        if level != last:
            points += [f"{time:.6g} {last * vdd:.6g}", f"{time + EDGE:.6g} {level * vdd:.6g}"]
            last = level
    return "pwl(" + " ".join(points) + ")"


def top(folder):
    """Write the top's text into the run folder, its Icarus image linked beside it; return its path."""
    link = folder / "mirto_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vco.ROOT / "build/rtl/mirto_ctrl.vvp")
    text = (vco.ROOT / "spice/mirto.spice").read_text().replace('"$ROOT/build/rtl/mirto_ctrl.vvp"', '"./mirto_ctrl.vvp"')
    text = text.replace(".include mirto_analog.spice", f".include {vco.ROOT}/spice/mirto_analog.spice")
    path = folder / "mirto_top.spice"
    path.write_text(text)
    return path


def deck(header, netlist, folder, title, vtune, en, band, code_at, t_stop, saves, vdd, extra="",
         step=STEP, reltol=RELTOL, trtol=TRTOL):
    """A whole-circuit deck. en, band: [(time, 0|1), ...]; code_at: [(time, code), ...] on the
    trim pins; saves: the vectors written to run.txt; extra: more bench lines (a kick); step:
    the largest time step; reltol, trtol: another integration tolerance (a step-halving run)."""
    trims = []
    for bit in (3, 2, 1, 0):
        levels = [(max(time, 1e-9), (code >> bit) & 1) for time, code in code_at]
        trims.append(f"vt{bit} t{bit}s 0 {pwl(levels, vdd)}\nrt{bit} t{bit}s trim{bit} 1k")
    trims = "\n".join(trims)
    return f"""* {title}
.include {header}
.include {netlist}
.include {top(folder)}
.include {vco.ROOT}/tb/cml_div2.spice
vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})
vddl vddl 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
vvt vts 0 dc {vtune}
rvt vts vtune 10k
cvt vtune 0 1p
ven ens 0 {pwl(en, vdd)}
ren ens en 1k
vband bands 0 {pwl(band, vdd)}
rband bands band 1k
{trims}
xdut vdd 0 en band trim3 trim2 trim1 trim0 ibias vtune outp outn mirto
xdiv vddl 0 ibd outp outn cml_div2
{extra}
.option method=trap reltol={reltol:.3g}
.tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
.control
save {saves}
{vco.varactor_update("xdut.xana.")}
set xtrtol={int(trtol)}
run
set wr_singlescale
set wr_vecnames
wrdata run.txt {saves}
quit
.endc
.end
"""
