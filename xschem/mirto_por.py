# Types out xschem/mirto_por.sch (placement and labels of a regular schematic); sizes in S.
# Run: python3 xschem/mirto_por.py
import os
P=[]
def T(txt,x,y,s=0.2): P.append("T {%s} %d %d 0 0 %s %s {}"%(txt,x,y,s,s))
n=[0]
def lab(x,y,net):
    n[0]+=1; P.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}"%(x,y,n[0],net))
def pmos(name,x,y,d,g,s,w,l="0.13u"):
    P.append("C {sg13g2_pr/sg13_lv_pmos.sym} %d %d 0 0 {name=%s l=%s w=%s ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}"%(x,y,name,l,w))
    lab(x+20,y-30,s); lab(x-20,y,g); lab(x+20,y+30,d); lab(x+20,y,"vdd")
def nmos(name,x,y,d,g,s,w,l="0.13u"):
    P.append("C {sg13g2_pr/sg13_lv_nmos.sym} %d %d 0 0 {name=%s l=%s w=%s ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}"%(x,y,name,l,w))
    lab(x+20,y-30,d); lab(x-20,y,g); lab(x+20,y+30,s); lab(x+20,y,"vss")
def res(name,kind,x,y,a,b,l,body="vss"):
    P.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=0.5e-6 l=%s model=%s body=%s spiceprefix=X b=0 m=1}"%(kind,x,y,name,l,kind,body))
    lab(x,y-30,a); lab(x,y+30,b)
def cap(name,x,y,a,b,w):
    P.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"%(x,y,name,w,w))
    lab(x,y-30,a); lab(x,y+30,b)
def wire(name,x,y,net,c,ref="vss"):
    P.append("C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}"%(x,y,name,c))
    lab(x,y-30,net); lab(x,y+30,ref)
hdr="v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
S=dict(l1a='195e-6',l1b='883e-6',l2='220e-6',wn1='0.3u',ln1='0.13u',lpu='676e-6',cd='21e-6',cdpf='0.66',lrd='300e-6',wny='1u',wmr='4u')
T("""mirto_por: power-on reset, a supply-level detector with hysteresis and a delay. Ports: vdd vss por_n.
Mn1 compares a fraction of VDD (divider R1a R1b R2) with its own threshold against the pull-up Rpu;
MPa MNa, MPb MNb square its output (ok high above the threshold) and close Mh (hysteresis).
Below the threshold Mr holds e at VDD; above it Mdis empties Cd through Rd, and e falling through
MNy's threshold releases por_n through MPy MNy, a NAND with ok and MPo MNo. Cd is tied to VDD, so e follows
VDD on any fast ramp or dip and comes back up with it: a dip below the falling threshold resets.
Bench por (tb/por.sp, schematic), tt / ss_cold / ff_hot: threshold rising 0.73 / 0.82 / 0.64 V, falling 0.66 / 0.73 / 0.57 V;
release 196 / 234 / 169 ns after the start of a 100 ns ramp; idle 1.6 / 1.1 / 2.5 uA.""",-620,-960,0.25)
for i,(nm,y) in enumerate([("vdd",-420),("vss",-380),("por_n",-340)]):
    P.append("C {iopin.sym} -600 %d 0 0 {name=p%d lab=%s}"%(y,i+1,nm))
res("R1a","rppd",-440,-560,"vdd","r1",S['l1a'])
T("R1a: rppd 0.5u x %s: shorted by Mh once released,\\nso the falling threshold is ~9%% below the rising one"%S['l1a'],-420,-600)
res("R1b","rppd",-440,-440,"r1","d",S['l1b'])
T("R1b: rppd 0.5u x %s (rppd above, rhigh below: the ratio falls with\\ntemperature and at the fast resistor corner, against Mn1's threshold)"%S['l1b'],-420,-470)
res("R2","rhigh",-440,-320,"d","vss",S['l2'])
T("R2: rhigh 0.5u x %s: d ~0.54 VDD rising; divider ~1 uA at 1.2 V"%S['l2'],-420,-350)
pmos("Mh",-200,-560,"r1","okb","vdd","0.5u")
T("Mh: 0.5u/0.13u switch across R1a (hysteresis)",-180,-600)
nmos("Mn1",-200,-200,"n1","d","vss",S['wn1'],S['ln1'])
T("Mn1: %s/%s, short channel: V_GS at 0.3 uA 0.44 V tt, 0.54 ss -20 C, 0.32 ff 85 C\\n(DC sweep; at 1 um length the threshold spreads more): sets the trip at ~0.4 uA"%(S['wn1'],S['ln1']),-180,-240)
res("Rpu","rhigh",-180,-380,"vdd","n1",S['lpu'],"vdd")
T("Rpu: rhigh 0.5u x %s, ~2 MOhm: the current Mn1 must sink; linear\\nin VDD, so n1 stays high (reset) at low VDD; its TC lifts the trip when hot;\\nover an n-well at VDD (body vdd): its own capacitance lifts n1 with a fast ramp"%S['lpu'],-160,-410)
cap("Cn",-60,-300,"vdd","n1","2.6e-6")
T("Cn: MIM 2.6u x 2.6u, ~10 fF: n1 follows a fast ramp (reset)",-40,-330)
pmos("MPa",200,-480,"ok","n1","vdd","0.5u"); nmos("MNa",200,-360,"ok","n1","vss","1u")
pmos("MPb",400,-480,"okb","ok","vdd","0.5u"); nmos("MNb",400,-360,"okb","ok","vss","0.3u")
T("MPa MNa 0.5u/1u (ok pulled low early on a ramp), MPb MNb 0.5u/0.3u:\\nok = not n1, squared",200,-560)
pmos("Mr",640,-480,"e","ok","vdd",S['wmr'])
T("Mr: %s/0.13u: holds"%S['wmr']+" e at VDD in reset, and refills it at once on a dip",660,-520)
cap("Cd",840,-300,"e","vdd",S['cd'])
T("Cd: MIM %s x %s, ~%s pF to VDD"%(S['cd'],S['cd'],S['cdpf']),860,-330)
res("Rd","rppd",660,-380,"e","m",S['lrd'])
T("Rd: rppd 0.5u x %s (low TC): Rd Cd sets the delay, ~100 ns at tt"%S['lrd'],680,-410)
nmos("Mdis",640,-200,"m","ok","vss","2u")
T("Mdis: 2u/0.13u: lets Cd empty once VDD is above the threshold",660,-160)
pmos("MPy",1040,-480,"y","e","vdd","0.3u"); nmos("MNy",1040,-360,"y","e","vss",S['wny'])
T("MPy MNy: 0.3u/%s, NMOS-strong: e trips near MNy's threshold, a\\nlarger part of VDD at the slow corner (evens out the delay)"%S['wny'],1040,-560)
pmos("MPg1",1240,-480,"z","ok","vdd","0.5u"); pmos("MPg2",1360,-480,"z","y","vdd","0.5u")
nmos("MNg1",1240,-360,"z","ok","g1","0.6u"); nmos("MNg2",1240,-240,"g1","y","vss","0.6u")
T("MPg1 MPg2 MNg1 MNg2: NAND of ok and y: por_n falls at once when the\ndetector drops, and can't rise while it is low (e lags VDD after a deep dip)",1240,-560)
cap("Cz",1400,-180,"vdd","z","3e-6")
T("Cz: MIM 3u x 3u, ~14 fF: z follows a fast ramp (por_n low)",1420,-140)
pmos("MPo",1560,-480,"por_n","z","vdd","3u"); nmos("MNo",1560,-360,"por_n","z","vss","1.5u")
T("MPo MNo: 3u/1.5u: drives the reset net (8 dfrbpq RESET_B,\\nthe delay cell, the AND gate, ~45 fF + wire)",1560,-300)
for i,(net,c,ref) in enumerate([("r1","2f","vdd"),("d","2f","vss"),("n1","2f","vss"),("ok","2f","vss"),("okb","2f","vss"),("e","2f","vss"),("m","2f","vss"),("y","1f","vss"),("z","2f","vss")]):
    wire("CW%d"%i,-600+120*i,100,net,c,ref)
T("CW0-CW8: estimated wire loads of the block's inner nets (r1's short route runs beside VDD)",-600,160)
open(os.path.join(os.path.dirname(os.path.abspath(__file__)),'mirto_por.sch'),'w').write(hdr+"\n"+"\n".join(P)+"\n")
