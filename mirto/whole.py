"""Whole-circuit decks: the MIRTO top (spice/mirto.spice: power-on reset, the logic's gate netlist
in d_cosim, drivers, every analog block) from a VDD ramp, with the bench's pins.

The bench around the macro: VDD ramps 0 to {vdd} in 100 ns (the divider load has a supply of its
own, so that i(vdd) is the macro's alone); ibias 50 uA through 1 Mohm || 1 pF; the divider's own
100 uA; Vtune through 10 kohm with 1 pF; en, band and trim through 1 kohm with 100 ps edges.
Steps: at most STEP (25 points a period at 5 GHz), as the plan allows for whole-circuit runs.
Each bench sets the run's reltol: gear's step while oscillating follows reltol, not trtol
(tt, low band: 2.6 ps at 1e-4, 3.8 ps at 3e-4, 6.0 ps at 1e-3), and the carrier reads low by
about 0.12%, 0.26% and 0.63% (doc/failures.md 49).
"""
from . import vco

EDGE = 100e-12
STEP = 8e-12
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


def deck(header, netlist, folder, title, vtune, en, band, code_at, t_stop, saves, vdd, reltol, extra="",
         step=STEP):
    """A whole-circuit deck. en, band: [(time, 0|1), ...]; code_at: [(time, code), ...] on the
    trim pins; saves: the vectors written to run.txt; reltol: this run's; extra: more bench
    lines (a kick); step: the largest time step."""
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
.option reltol={reltol:.3g}
.tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
.control
save {saves}
{vco.varactor_update("xdut.xana.")}
run
set wr_singlescale
set wr_vecnames
wrdata run.txt {saves}
quit
.endc
.end
"""
