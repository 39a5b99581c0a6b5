"""Types out cells/control.sp."""
import pathlib

import floorplan as plan
from floorplan import wire

R = range(16)
ports = (["clk", "a0", "a1", "a2", "a3"] + [f"d{c}" for c in R] + ["we"] + [f"dr{r}" for r in R]
         + [f"rdy{r}" for r in R] + ["wlen", "saet", "ck", "ra0", "ra1", "ra2", "ra3"] + [f"wd{c}" for c in R]
         + ["wen", "sae", "preb"] + [f"en{r}" for r in R] + [f"sleep{r}" for r in R] + ["wake_ready", "vdd", "vss"])
L = [".subckt control " + " ".join(ports)]
L += ["* clock to the registers and row latches",
      "xpc1 clkn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ fans out to the bus driver",
      "xnc1 clkn clk vss vss sg13_lv_nmos w=0.75u l=0.13u  $ as above",
      "xpc2 clki clkn vdd vdd sg13_lv_pmos w=4u l=0.13u  $ 53 register and latch clock inputs, about 80f",
      "xnc2 clki clkn vss vss sg13_lv_nmos w=2u l=0.13u  $ as above",
      "",
      "* clock to the timer",
      "xpk1 ckn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ own branch keeps the timer edge clean",
      "xnk1 ckn clk vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above",
      "xpk2 ck ckn vdd vdd sg13_lv_pmos w=2.4u l=0.13u  $ timer input and wire, about 10f",
      "xnk2 ck ckn vss vss sg13_lv_nmos w=1.2u l=0.13u  $ as above",
      "",
      "* input registers"]
for k in range(4):
    L.append(f"xra{k} a{k} clki ra{k} vdd vss lg_dff")
for c in R:
    L.append(f"xrd{c} d{c} clki wd{c} vdd vss lg_dff")
L.append("xrwe we clki wereg vdd vss lg_dff")
L.append("xiwe wereg weregb vdd vss lg_inv")
L += ["",
      "* write window",
      "xnwe wlen wereg wenb vdd vss lg_nand2",
      "xpwe wen wenb vdd vdd sg13_lv_pmos w=3u l=0.13u  $ 16 write drivers",
      "xnwe2 wen wenb vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as above",
      "",
      "* sense enable, reads only",
      "xpsa1 saeb saet vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ nand of saet and weregb, four times unit",
      "xpsa2 saeb weregb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above",
      "xnsa1 saeb saet nsa vss sg13_lv_nmos w=2.4u l=0.13u  $ stack of two, for the rising sae",
      "xnsa2 nsa weregb vss vss sg13_lv_nmos w=2.4u l=0.13u  $ as above",
      "xpsa sae saeb vdd vdd sg13_lv_pmos w=8u l=0.13u  $ 16 extracted columns and wire, about 180f",
      "xnsa sae saeb vss vss sg13_lv_nmos w=4u l=0.13u  $ as above",
      "",
      "* row latches, transparent while clk is low",
      "* sleep is the latched bit and the pin, so a rising bit waits for the latch and a falling",
      "* bit acts at once, also while clk is high",
      "* en is also cleared by the row's own sleep, so a drowsy bit that rises just",
      "* before the edge cannot leave a sleeping row enabled"]
for r in R:
    L.append(f"xls{r} dr{r} clki latched{r} latchedb{r} vdd vss lg_latch")
    L.append(f"xsn{r} dr{r} latched{r} sleepn{r} vdd vss lg_nand2")
    L.append(f"xsi{r} sleepn{r} sleep{r} vdd vss lg_inv")
    L.append(f"xle{r} rdy{r} clki enq{r} enb{r} vdd vss lg_latch")
    L.append(f"xen{r} enb{r} sleep{r} en{r} vdd vss lg_nor2")
L += ["", "* all rows asleep"]
for g in range(4):
    L.append(f"xas{g} " + " ".join(f"sleep{4*g+i}" for i in range(4)) + f" asg{g} vdd vss lg_nand4")
L += ["xas4 asg0 asg1 ash0 vdd vss lg_nor2",
      "xas5 asg2 asg3 ash1 vdd vss lg_nor2",
      "xas6 ash0 ash1 awake vdd vss lg_nand2",
      "",
      "* precharge while clk is low and a row is awake",
      "xnpr clkn awake prn vdd vss lg_nand2",
      "xpp1 pr prn vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ taper into the final stage",
      "xnp1 pr prn vss vss sg13_lv_nmos w=0.75u l=0.13u  $ as above",
      "xpp2 preb pr vdd vdd sg13_lv_pmos w=8u l=0.13u  $ 48 precharge gates and wire",
      "xnp2 preb pr vss vss sg13_lv_nmos w=4u l=0.13u  $ as above",
      "",
      "* precharged flag, slow rise after the first row wakes, cleared at once",
      "xiaw awake awakeb vdd vss lg_inv",
      "* a weak pmos charges the flag instead of a resistor, so that it slows with the precharge",
      "* devices at slow pmos and hot, where rhigh would run fastest",
      "* it charges only while the precharge is on, because a falling bit can wake the first row",
      "* while clk is high",
      "xppc prc awakeb feed vdd sg13_lv_pmos w=0.15u l=0.36u  $ weak, tracks the 0.5/0.18 um precharge devices",
      "xppg feed prn vdd vdd sg13_lv_pmos w=3u l=0.13u  $ wide, so the weak device alone sets the rate",
      "xcpc prc vss cap_cmim w=4.4u l=4.4u  $ about 29f, sense nodes within 5% before the flag at every corner",
      "xnpc prc awakeb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ reset in tens of ps",
      "xpkp prc prcb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ keeper through clk high, weak against the reset",
      "xipc prc prcb vdd vss lg_inv",
      "* two more stages square the flag's slow edge for the wake_ready gate",
      "xipq prcb prcq vdd vss lg_inv",
      "xips prcq prcs vdd vss lg_inv",
      "",
      "* wake ready",
      "* every awake row that is not ready pulls the wired node ok low at once, and only the weak",
      "* pull-up raises it, so a falling bit wins against any ready that rises at the same time"]
for r in R:
    L.append(f"xok{r} rdy{r} dr{r} nok{r} vdd vss lg_nor2")
    L.append(f"xnok{r} ok nok{r} vss vss sg13_lv_nmos w=0.6u l=0.13u  $ twice the pull-up and n-type, so one row holds ok low")
L += ["xpok ok vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ weak, always on",
      "xpob okb ok vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ twice unit, into the nor below",
      "xnob okb ok vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above",
      "xpw1 rmid okb vdd vdd sg13_lv_pmos w=2.4u l=0.13u  $ nor of okb and prcs, drives the 10f load",
      "xpw2 wake_ready prcs rmid vdd sg13_lv_pmos w=2.4u l=0.13u  $ as above",
      "xnw1 wake_ready okb vss vss sg13_lv_nmos w=1.2u l=0.13u  $ falls first on a falling bit",
      "xnw2 wake_ready prcs vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above",
      "",
      "* estimated wire",
      wire("clki", plan.ARRAY_X + plan.ARRAY_Y + plan.CORNER, "metal2"),
      wire("clkn", plan.CORNER, "metal2"),
      wire("awake", plan.ARRAY_Y / 2, "metal2"),
      wire("ok", plan.ARRAY_Y + plan.CORNER, "metal2")]
for r in R:
    L.append(wire(f"nok{r}", 2 * plan.CELL_Y, "metal2"))
for g in range(4):
    L.append(wire(f"asg{g}", plan.ARRAY_Y * 3 / 8, "metal2"))
L += [".ends"]
(pathlib.Path(__file__).resolve().parent.parent / "cells/control.sp").write_text(
    "* generated by scripts/gen_control.py, do not edit\n" + "\n".join(L) + "\n")
