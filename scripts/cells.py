import sys

from schematic import Cell

L = "0.13u"
WSLOW, LSLOW, CW = "0.55u", "4u", "1.14u"
PULLUP = "0.4u"


def slice_cell():
    c = Cell("slice", [("CP", "in"), ("CN", "in"), ("IDLE", "in"), ("ENI", "in"), ("ENO", "out"),
                       ("RST", "in"), ("WAIT", "inout"), ("LP", "out"), ("LN", "out"), ("LPB", "out"),
                       ("LNB", "out"), ("D", "out"), ("VDD", "inout"), ("VSS", "inout")])

    c.group("arming latch", "sets only while idle is high, so the decision that closed the slice before never reaches this window")
    c.n("M1", "armb", "ENI", "set", "0.6u", L, "set stack: two in series, small")
    c.n("M2", "set", "IDLE", "VSS", "0.6u", L, "set stack: two in series, small")
    c.n("M3", "armb", "armed", "VSS", "0.3u", L, "hold: minimum, static")
    c.p("M4", "pset", "ENI", "VDD", "0.6u", L, "pull-up in series with M6")
    c.p("M5", "pset", "IDLE", "VDD", "0.6u", L, "pull-up in series with M6")
    c.p("M6", "armb", "armed", "pset", "0.6u", L, "pull-up, series pair")
    c.n("M7", "armed", "RST", "VSS", "0.3u", L, "reset: minimum, not timed")
    c.n("M8", "armed", "armb", "VSS", "0.3u", L, "minimum, static")
    c.p("M9", "pnor", "RST", "VDD", "1.5u", L, "series pair sets arming delay")
    c.p("M10", "armed", "armb", "pnor", "1.5u", L, "series pair sets arming delay")

    c.group("domino node and eno", "x falls on the resolved latch, not on cp or cn, so the window closes only after lp or ln has settled")
    c.p("M11", "x", "armed", "VDD", "0.5u", L, "precharge while not armed")
    c.p("M12", "x", "ENO", "VDD", "0.15u", "0.5u", "keeper: long l, weak against M13 and M14")
    c.n("M13", "x", "LPB", "VSS", "0.8u", L, "discharge by resolved latch")
    c.n("M14", "x", "LNB", "VSS", "0.8u", L, "discharge by resolved latch")
    c.n("M15", "ENO", "x", "VSS", "0.4u", L, "eno: drives next slice and keeper")
    c.p("M16", "ENO", "x", "VDD", "0.8u", L, "eno: drives next slice and keeper")

    c.group("window")
    c.n("M17", "windowb", "armed", "nwin", "0.8u", L, "nand stack, closes window fast")
    c.n("M18", "nwin", "x", "VSS", "0.8u", L, "nand stack, closes window fast")
    c.p("M19", "windowb", "armed", "VDD", "0.4u", L, "nand pull-up")
    c.p("M20", "windowb", "x", "VDD", "0.4u", L, "nand pull-up")
    c.n("M21", "window", "windowb", "VSS", "0.6u", L, "drives two gates and wait device")
    c.p("M22", "window", "windowb", "VDD", "1.2u", L, "drives two gates and wait device")

    c.group("input gates and hold-low")
    c.n("M23", "CP", "window", "inp", "0.5u", "0.25u", "gate: l=0.25u lowers vth, narrow for the load on cp")
    c.p("M24", "CP", "windowb", "inp", "1.5u", L, "gate: carries the edge above mid-rail at ss_cold")
    c.n("M25", "inp", "windowb", "VSS", "0.3u", L, "hold-low: minimum, stronger than leakage")
    c.n("M26", "CN", "window", "inn", "0.5u", "0.25u", "gate: l=0.25u lowers vth, narrow for the load on cn")
    c.p("M27", "CN", "windowb", "inn", "1.5u", L, "gate: carries the edge above mid-rail at ss_cold")
    c.n("M28", "inn", "windowb", "VSS", "0.3u", L, "hold-low: minimum, stronger than leakage")

    c.group("dac latch, p side")
    c.n("M29", "LP", "inp", "VSS", "1.5u", "0.18u", "input: l=0.18u for drive at ss_cold, overpowers M33")
    c.p("M30", "LP", "armed", "VDD", "0.5u", L, "reset: wins over M34")
    c.n("M31", "LPB", "LP", "VSS", "0.3u", L, "forward: skewed for a fast lpb rise")
    c.p("M32", "LPB", "LP", "VDD", "2.5u", L, "forward: skewed for a fast lpb rise")
    c.p("M33", "LP", "LPB", "VDD", "0.15u", "0.4u", "feedback: weak, loses to M29")
    c.n("M34", "LP", "LPB", "VSS", "0.15u", "0.26u", "feedback: weak, loses to M30")

    c.group("dac latch, n side")
    c.n("M35", "LN", "inn", "VSS", "1.5u", "0.18u", "input: l=0.18u for drive at ss_cold, overpowers M39")
    c.p("M36", "LN", "armed", "VDD", "0.5u", L, "reset: wins over M40")
    c.n("M37", "LNB", "LN", "VSS", "0.3u", L, "forward: skewed for a fast lnb rise")
    c.p("M38", "LNB", "LN", "VDD", "2.5u", L, "forward: skewed for a fast lnb rise")
    c.p("M39", "LN", "LNB", "VDD", "0.15u", "0.4u", "feedback: weak, loses to M35")
    c.n("M40", "LN", "LNB", "VSS", "0.15u", "0.26u", "feedback: weak, loses to M36")

    c.group("wait pull-down and code buffer")
    c.n("M41", "WAIT", "window", "VSS", "1u", L, "wait: holds wait near 0.1 V against the head pull-up")
    c.n("M42", "D", "LP", "VSS", "0.3u", L, "code: one cell input and 20 fF")
    c.p("M43", "D", "LP", "VDD", "0.6u", L, "code: one cell input and 20 fF")
    return c


def drv_cell():
    c = Cell("drv", [("IN", "in"), ("OUT", "out"), ("VREFP", "inout"), ("VREFN", "inout"),
                     ("VDD", "inout"), ("VSS", "inout")])
    c.group("stages 1 and 2")
    c.n("M1", "one", "IN", "VSS", "0.3u", L, "first stage: small load on the slice")
    c.p("M2", "one", "IN", "VDD", "0.6u", L, "first stage: small load on the slice")
    c.n("M3", "two", "one", "VSS", "1.5u", L, "taper about 5")
    c.p("M4", "two", "one", "VDD", "3u", L, "taper about 5")
    c.group("output stage", "pmos source and well sit on vrefp, so a gate at vdd holds it off and gate to drain never exceeds vdd")
    c.n("M5", "OUT", "two", "VREFN", "5u", L, "about 200 ohm at ss_cold")
    c.p("M6", "OUT", "two", "VREFP", "15u", L, "about 200 ohm at ss_cold with 1 V gate drive", b="VREFP")
    return c


def inverter(c, names, a, y, wn, wp, note):
    c.n(names[0], y, a, "VSS", wn, L, note)
    c.p(names[1], y, a, "VDD", wp, L, note)


def flop(c, start, d, q, ck, ckb, tag):
    m = [f"M{start + i}" for i in range(20)]
    a, ab, af, s, sf, na, pq = (f"{tag}{x}" for x in ("a", "ab", "af", "s", "sf", "nand", "nor"))
    c.n(m[0], d, ckb, a, "0.3u", L, "master gate: minimum")
    c.p(m[1], d, ck, a, "0.3u", L, "master gate: minimum")
    c.n(m[2], ab, a, na, "0.4u", L, "master nand: clear forces a stored 0")
    c.n(m[3], na, "pdb", "VSS", "0.4u", L, "master nand: clear forces a stored 0")
    c.p(m[4], ab, a, "VDD", "0.3u", L, "master nand: minimum")
    c.p(m[5], ab, "pdb", "VDD", "0.3u", L, "master nand: minimum")
    c.n(m[6], af, ab, "VSS", "0.15u", L, "master feedback: minimum")
    c.p(m[7], af, ab, "VDD", "0.15u", L, "master feedback: minimum")
    c.n(m[8], af, ck, a, "0.15u", L, "master feedback gate: minimum")
    c.p(m[9], af, ckb, a, "0.15u", L, "master feedback gate: minimum")
    c.n(m[10], ab, ck, s, "0.3u", L, "slave gate: minimum")
    c.p(m[11], ab, ckb, s, "0.3u", L, "slave gate: minimum")
    c.n(m[12], q, s, "VSS", "0.3u", L, "slave nor: clear forces q low")
    c.n(m[13], q, "PD", "VSS", "0.3u", L, "slave nor: clear forces q low")
    c.p(m[14], pq, "PD", "VDD", "0.6u", L, "slave nor: series pair")
    c.p(m[15], q, s, pq, "0.6u", L, "slave nor: series pair")
    c.n(m[16], sf, q, "VSS", "0.15u", L, "slave feedback: minimum")
    c.p(m[17], sf, q, "VDD", "0.15u", L, "slave feedback: minimum")
    c.n(m[18], sf, ckb, s, "0.15u", L, "slave feedback gate: minimum")
    c.p(m[19], sf, ck, s, "0.15u", L, "slave feedback gate: minimum")
    return start + 20


def head_cell():
    c = Cell("head", [("CLK", "in"), ("EN", "in"), ("PD", "in"), ("WAIT", "inout"), ("DONE0", "in"),
                      ("SAMP", "out"), ("SAMPB", "out"), ("RST", "out"), ("START", "out"),
                      ("CLKC", "out"), ("DONE", "out"), ("VDD", "inout"), ("VSS", "inout")])
    c.group("clock, power-down and enable inputs")
    inverter(c, ("M1", "M2"), "CLK", "clkb", "0.5u", "1u", "clock input: drives two flops")
    inverter(c, ("M3", "M4"), "clkb", "clk", "0.5u", "1u", "clock input: drives two flops")
    inverter(c, ("M5", "M6"), "PD", "pdb", "0.4u", "0.8u", "pdb: five gate loads")
    c.n("M7", "enb", "EN", "nen", "0.3u", L, "enable nand: minimum")
    c.n("M8", "nen", "pdb", "VSS", "0.3u", L, "enable nand: minimum")
    c.p("M9", "enb", "EN", "VDD", "0.3u", L, "enable nand: minimum")
    c.p("M10", "enb", "pdb", "VDD", "0.3u", L, "enable nand: minimum")
    inverter(c, ("M11", "M12"), "enb", "enable", "0.3u", "0.6u", "drives the enq flop input")
    c.group("enq flop, taken in at clk falling")
    n = flop(c, 13, "enable", "enq", "clkb", "clk", "enq")
    c.group("smpd flop, taken in at clk rising")
    n = flop(c, n, "enq", "smpd", "clk", "clkb", "smpd")
    c.group("samp and sampb drivers")
    c.n(f"M{n}", "sampn", "clk", "ns1", "0.6u", L, "three in series")
    c.n(f"M{n+1}", "ns1", "enq", "ns2", "0.6u", L, "three in series")
    c.n(f"M{n+2}", "ns2", "pdb", "VSS", "0.6u", L, "three in series")
    c.p(f"M{n+3}", "sampn", "clk", "VDD", "0.5u", L, "nand pull-up")
    c.p(f"M{n+4}", "sampn", "enq", "VDD", "0.5u", L, "nand pull-up")
    c.p(f"M{n+5}", "sampn", "pdb", "VDD", "0.5u", L, "nand pull-up")
    inverter(c, (f"M{n+6}", f"M{n+7}"), "sampn", "SAMP", "1u", "2u", "two switch inputs, about 60 fF")
    inverter(c, (f"M{n+8}", f"M{n+9}"), "sampn", "sampd", "0.3u", "0.6u", "drives the samp complement")
    inverter(c, (f"M{n+10}", f"M{n+11}"), "sampd", "SAMPB", "1u", "2u", "two switch inputs, about 60 fF")
    n += 12
    c.group("rst and start drivers")
    c.n(f"M{n}", "rstn", "clkb", "nr1", "0.6u", L, "three in series")
    c.n(f"M{n+1}", "nr1", "smpd", "nr2", "0.6u", L, "three in series")
    c.n(f"M{n+2}", "nr2", "pdb", "VSS", "0.6u", L, "three in series")
    c.p(f"M{n+3}", "rstn", "clkb", "VDD", "0.5u", L, "nand pull-up")
    c.p(f"M{n+4}", "rstn", "smpd", "VDD", "0.5u", L, "nand pull-up")
    c.p(f"M{n+5}", "rstn", "pdb", "VDD", "0.5u", L, "nand pull-up")
    inverter(c, (f"M{n+6}", f"M{n+7}"), "rstn", "START", "0.6u", "1.2u", "slice 9 input and the rst driver")
    inverter(c, (f"M{n+8}", f"M{n+9}"), "START", "RST", "2u", "4u", "ten slices and wire, about 120 fF")
    n += 10
    c.group("wait keeper and pull-up", "the pull-up is on only while clkc or rst is high and loses to any open window")
    c.n(f"M{n}", "req", "WAIT", "VSS", "1.5u", "0.3u", "threshold near 0.4 V: trips early as wait rises")
    c.p(f"M{n+1}", "req", "WAIT", "VDD", "0.2u", "0.3u", "threshold near 0.4 V: trips early as wait rises")
    c.p(f"M{n+2}", "WAIT", "req", "VDD", "0.15u", "1u", "keeper: long l, any slice overrides it")
    c.p(f"M{n+3}", "WAIT", "pullb", "VDD", PULLUP, L, "pull-up: ratioed, fights every decision, so kept small")
    c.n(f"M{n+4}", "pullb", "CLKC", "VSS", "0.3u", L, "nor: minimum")
    c.n(f"M{n+5}", "pullb", "RST", "VSS", "0.3u", L, "nor: minimum")
    c.p(f"M{n+6}", "pnor", "CLKC", "VDD", "0.6u", L, "nor: series pair")
    c.p(f"M{n+7}", "pullb", "RST", "pnor", "0.6u", L, "nor: series pair")
    n += 8
    c.group("settling delay", "both delay nodes reset straight from reqd, so a request that follows a release closely still gets the whole delay")
    inverter(c, (f"M{n}", f"M{n+1}"), "req", "reqdb", "0.3u", "0.6u", "keeps the delay line off req")
    inverter(c, (f"M{n+2}", f"M{n+3}"), "reqdb", "reqd", "1u", "2u", "drives two long gates, about 40 fF")
    c.p(f"M{n+4}", "delay1", "reqd", "VDD", "0.5u", L, "fast reset")
    c.n(f"M{n+5}", "delay1", "reqd", "VSS", WSLOW, LSLOW, "long l: current nearly flat over corners")
    c.c("C1", "delay1", "VSS", CW, CW, "sets the slow fall")
    inverter(c, (f"M{n+6}", f"M{n+7}"), "delay1", "ready1", "0.3u", "0.6u", "minimum")
    c.p(f"M{n+8}", "delay2", "reqd", "VDD", "0.5u", L, "fast reset")
    c.p(f"M{n+9}", "delay2", "ready1", "VDD", "0.3u", L, "holds the node until ready1")
    c.n(f"M{n+10}", "delay2", "reqd", "slow2", WSLOW, LSLOW, "long l: current nearly flat over corners")
    c.n(f"M{n+11}", "slow2", "ready1", "VSS", "0.5u", L, "footer: starts the fall, keeps ready1 lightly loaded")
    c.c("C2", "delay2", "VSS", CW, CW, "sets the slow fall")
    inverter(c, (f"M{n+12}", f"M{n+13}"), "delay2", "ready2", "0.3u", "0.6u", "minimum")
    n += 14
    c.group("comparator clock")
    c.n(f"M{n}", "clkcn", "req", "nc1", "0.8u", L, "nand: fast clkc rise")
    c.n(f"M{n+1}", "nc1", "ready2", "VSS", "0.8u", L, "nand: fast clkc rise")
    c.p(f"M{n+2}", "clkcn", "req", "VDD", "0.6u", L, "nand: fast clkc fall")
    c.p(f"M{n+3}", "clkcn", "ready2", "VDD", "0.6u", L, "nand: fast clkc fall")
    inverter(c, (f"M{n+4}", f"M{n+5}"), "clkcn", "CLKC", "0.8u", "1.6u", "comparator clock, about 20 fF")
    n += 6
    c.group("done buffer")
    inverter(c, (f"M{n}", f"M{n+1}"), "DONE0", "donen", "0.3u", "0.6u", "minimum load on slice 0")
    inverter(c, (f"M{n+2}", f"M{n+3}"), "donen", "DONE", "0.6u", "1.2u", "one cell input and wire")
    return c



def table(cell, devices):
    """Adds devices written as (kind, name, (w, l[, ng]), pins, note) rows."""
    for kind, name, size, pins, note in devices:
        if kind == "c":
            cell.c(name, pins["PLUS"], pins["MINUS"], size[0], size[1], note)
            continue
        ng = size[2] if len(size) > 2 else 1
        add = cell.n if kind == "n" else cell.p
        add(name, pins["D"], pins["G"], pins["S"], size[0], size[1], note, b=pins["B"], ng=ng)
    return cell


def bootsw_cell():
    c = Cell("bootsw", [('VIN', 'in'), ('VOUT', 'out'), ('SAMP', 'in'), ('SAMPB', 'in'), ('PD', 'in'), ('VDD', 'inout'), ('VSS', 'inout')])
    c.note('SAMPB is not used. Every phase is made from SAMP, so skew between the two cannot overstress the cell.')
    c.note('power-down and hold inverters')
    return table(c, [
        ('n', 'M1', ('14u', '0.13u', 4), dict(D='VIN', G='gate', S='VOUT', B='VSS'),
         'switch: minimum l because a longer l lowers vth and leaks more, w for 100 ohm at tt'),
        ('c', 'C1', ('13u', '13u'), dict(PLUS='top', MINUS='bottom'),
         'boost capacitor: 256 fF, about ten times the switch gate'),
        ('p', 'M2', ('2u', '0.13u'), dict(D='top', G='gate', S='VDD', B='top'),
         'recharge: on while the gate is low, well on top so no junction opens above vdd'),
        ('n', 'M3', ('4u', '0.13u'), dict(D='bottom', G='anchor', S='VSS', B='VSS'),
         'anchor: holds the bottom plate at vss until the gate is up, so it never dips below vss'),
        ('n', 'M4', ('0.5u', '0.13u'), dict(D='bottom', G='PD', S='VSS', B='VSS'),
         'bottom plate to vss in power-down'),
        ('p', 'M5', ('2u', '0.13u'), dict(D='gate', G='control', S='top', B='top'),
         'gate pull-up from the boost capacitor'),
        ('n', 'M6', ('0.5u', '0.13u'), dict(D='VIN', G='gate', S='bottom', B='VSS'),
         'input to bottom plate: narrow so the gate rises slower than vout follows a full-scale step'),
        ('n', 'M7', ('0.5u', '0.13u'), dict(D='control', G='gate', S='bottom', B='VSS'),
         'holds control at vin while tracking, for vin near vdd'),
        ('n', 'M8', ('0.5u', '0.13u'), dict(D='control', G='SAMP', S='link', B='VSS'),
         'start: pulls control to the anchored bottom plate'),
        ('n', 'M9', ('0.5u', '0.13u'), dict(D='link', G='pdb', S='bottom', B='VSS'),
         'blocks the start in power-down'),
        ('p', 'M10', ('2u', '0.13u'), dict(D='control', G='SAMP', S='VDD', B='top'),
         'turns M5 off at the end of sampling, four times M7 so it wins'),
        ('p', 'M11', ('0.5u', '0.13u'), dict(D='control', G='pdb', S='VDD', B='top'),
         'keeps M5 off in power-down even with samp high'),
        ('n', 'M12', ('4u', '0.13u'), dict(D='gate', G='VDD', S='discharge', B='VSS'),
         'discharge cascode: wider than M13 so its vds stays below 1.65 v at ss_cold'),
        ('n', 'M13', ('2u', '0.13u'), dict(D='discharge', G='hold', S='VSS', B='VSS'),
         'discharge: gate to vss at the end of sampling'),
        ('n', 'M14', ('0.5u', '0.13u'), dict(D='discharge', G='PD', S='VSS', B='VSS'),
         'discharge in power-down'),
        ('p', 'M15', ('0.5u', '0.13u'), dict(D='anchor', G='SAMP', S='VDD', B='VDD'),
         'anchor pull-up in hold'),
        ('n', 'M16', ('1u', '0.5u'), dict(D='anchor', G='discharge', S='sense', B='VSS'),
         'releases the anchor once the gate is up: discharge is the gate clipped below vdd, l=0.5u for low vth'),
        ('n', 'M17', ('1u', '0.13u'), dict(D='sense', G='SAMP', S='VSS', B='VSS'),
         'anchor release only while sampling'),
        ('p', 'M18', ('1u', '0.13u'), dict(D='hold', G='SAMP', S='VDD', B='VDD'),
         'hold inverter: drives M13 only'),
        ('n', 'M19', ('0.5u', '0.13u'), dict(D='hold', G='SAMP', S='VSS', B='VSS'),
         'hold inverter: fast fall so the discharge lets go at the start of sampling'),
        ('p', 'M20', ('0.3u', '0.13u'), dict(D='pdb', G='PD', S='VDD', B='VDD'),
         'power-down inverter: static, light load'),
        ('n', 'M21', ('0.15u', '0.13u'), dict(D='pdb', G='PD', S='VSS', B='VSS'),
         'power-down inverter: minimum size'),
    ])


def cmp_cell():
    c = Cell("cmp", [('INP', 'in'), ('INN', 'in'), ('CLKC', 'in'), ('CP', 'out'), ('CN', 'out'), ('IDLE', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])
    return table(c, [
        ('n', 'M1', ('1.5u', '0.4u'), dict(D='midp', G='INP', S='tail', B='VSS'),
         'input pair: nmos at l=0.4u for low vth, twice the current of a pmos pair at 0.5 v and ss_cold, small area keeps the top plate light'),
        ('n', 'M2', ('1.5u', '0.4u'), dict(D='midn', G='INN', S='tail', B='VSS'),
         'input pair: matches M1'),
        ('n', 'M3', ('2u', '0.13u'), dict(D='tail', G='CLKC', S='VSS', B='VSS'),
         'tail switch: wider than the pair so its drop stays small'),
        ('n', 'M4', ('1u', '0.13u'), dict(D='cpb', G='cnb', S='midp', B='VSS'),
         'latch nmos: minimum l for fast regeneration'),
        ('n', 'M5', ('1u', '0.13u'), dict(D='cnb', G='cpb', S='midn', B='VSS'),
         'latch nmos: matches M4'),
        ('p', 'M6', ('1u', '0.13u'), dict(D='cpb', G='cnb', S='VDD', B='VDD'),
         'latch pmos: minimum l for fast regeneration'),
        ('p', 'M7', ('1u', '0.13u'), dict(D='cnb', G='cpb', S='VDD', B='VDD'),
         'latch pmos: matches M6'),
        ('p', 'M8', ('0.5u', '0.13u'), dict(D='cpb', G='CLKC', S='VDD', B='VDD'),
         'reset: small, the precharge has the whole reset slot'),
        ('p', 'M9', ('0.5u', '0.13u'), dict(D='cnb', G='CLKC', S='VDD', B='VDD'),
         'matches M8'),
        ('p', 'M10', ('0.5u', '0.13u'), dict(D='midp', G='CLKC', S='VDD', B='VDD'),
         'reset of midp: no decision carries over'),
        ('p', 'M11', ('0.5u', '0.13u'), dict(D='midn', G='CLKC', S='VDD', B='VDD'),
         'matches M10'),
        ('p', 'M12', ('1u', '0.13u'), dict(D='CP', G='cpb', S='VDD', B='VDD'),
         'cp buffer: drives ten slices and the nor'),
        ('n', 'M13', ('1u', '0.13u'), dict(D='CP', G='cpb', S='VSS', B='VSS'),
         'cp buffer nmos: as wide as the pmos, so the trip point sits low and the losing side stays quiet'),
        ('p', 'M14', ('1u', '0.13u'), dict(D='CN', G='cnb', S='VDD', B='VDD'),
         'cn buffer pmos: matches M12'),
        ('n', 'M15', ('1u', '0.13u'), dict(D='CN', G='cnb', S='VSS', B='VSS'),
         'cn buffer nmos: matches M13'),
        ('p', 'M16', ('1u', '0.13u'), dict(D='series', G='CP', S='VDD', B='VDD'),
         'nor pmos: series pair, twice the nmos width'),
        ('p', 'M17', ('1u', '0.13u'), dict(D='IDLE', G='CN', S='series', B='VDD'),
         'nor pmos: series pair, twice the nmos width'),
        ('n', 'M18', ('0.5u', '0.13u'), dict(D='IDLE', G='CP', S='VSS', B='VSS'),
         'nor nmos: idle falls soon after a decision'),
        ('n', 'M19', ('0.5u', '0.13u'), dict(D='IDLE', G='CN', S='VSS', B='VSS'),
         'nor nmos: matches M18'),
    ])


def refcap_cell():
    c = Cell("refcap", [('VREFP', 'inout'), ('VREFN', 'inout')])
    c.note('5 pF critically damps the 2 x (20 ohm + 1 nH) of the bench reference. Bottom plates on vrefn, the quiet side.')
    return table(c, [
        ('c', 'C1', ('28.8u', '28.8u'), dict(PLUS='VREFP', MINUS='VREFN'),
         '1.25 pF unit, four give 5 pF'),
        ('c', 'C2', ('28.8u', '28.8u'), dict(PLUS='VREFP', MINUS='VREFN'),
         'matches C1'),
        ('c', 'C3', ('28.8u', '28.8u'), dict(PLUS='VREFP', MINUS='VREFN'),
         'matches C1'),
        ('c', 'C4', ('28.8u', '28.8u'), dict(PLUS='VREFP', MINUS='VREFN'),
         'matches C1'),
    ])


CELLS = {"slice": slice_cell, "drv": drv_cell, "head": head_cell, "bootsw": bootsw_cell, "cmp": cmp_cell, "refcap": refcap_cell}


if __name__ == "__main__":
    folder = sys.argv[1]
    for name in sys.argv[2:] or CELLS:
        CELLS[name]().write(folder)
