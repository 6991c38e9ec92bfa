# iwagro: ports and timing contracts between the blocks

The architecture ("Blocks, ports and budgets", "One reference cycle", "Lock sequence") sets the
blocks; this page fixes the details that two blocks must agree on, as the design now stands after
the first cut's review (findings R15, R18, R22). A block's designer who changes a contract changes
this page in the same commit.

## Analog top (spice/iwagro.sp, `iwagro_analog`)

    VDD VSS REFIN TRST KICK CAL CALW BAND4..BAND0 FINE8..FINE0 CLKOUT
    REF CKR CNT5..CNT0 DIVO P30..P0 CA2..CA0 CB2..CB0

RTS (cnt6 to reftime) is a net inside the top level, with its 1 fF like every net between blocks.

Bus bits are written `NAMEk`, most significant first. Every net between blocks carries
`{1f*wscale}`.

| block (subcircuit) | ports |
|---|---|
| tdc (spice/tdc.sp) | REF CKV CAL CALW TRST RT EN P30..P0 CA2..CA0 CB2..CB0 VDD VSS |
| dco (spice/dco.sp) | VDD VSS VBP KICK BAND4..BAND0 FINE8..FINE0 OUTP OUTN |
| cnt6 (spice/cnt6.sp) | CKV RT CNT5..CNT0 DIVO RTS VDD VSS |
| reftime (cell) | RTS CKV CKR VDD VSS |
| logic (spice/logic.sp, the RTL through d_cosim) | see "Logic" below |

## One reference cycle, normal conversion (CAL = 0)

REF rises at 0 (250 MHz, high for 2 ns). EN = REF and not RT (and not TRST) rises; the ring runs.
Flop 1 of the input stage samples REF on the first CKVT rise after REF, flop 2 gives RT on the
next: RT rises 1 to 2 DCO periods after REF, EN falls, the ring freezes its phases P and its
counts CA (stage 0) and CB (stage 15). cnt6 and reftime take CKVC, which is in antiphase to CKVT,
so RT reaches them half a DCO period plus the input stage's delay after a CKVC edge. cnt6's
sampling flop (a StrongARM latch) takes RT on the next CKVC edge e; its aperture lies 4 to 7 ps
after an edge, so that delay may grow to half a period plus the aperture before e changes (the
`cnt` bench prints the least room as rt_slack_ps). It latches CNT, the count just after e; its output
RTS carries the same decision to reftime, whose two flops give CKR just after edge e + 2 (k = 3
CKVC edges after RT), so CNT and CKR always follow one edge (design review R20). At CKR the logic
reads P, CA, CB and CNT; at the next CKR it drives the BAND and FINE computed from them. REF falls
at 2 ns; RT falls 1 to 2 DCO periods later; the frozen state is held until the next REF rise.

## Calibration windows (CAL, CALW; finding R18)

CAL and CALW come from the logic's CKR domain and change only on a CKR rise (about 1.0 to 1.7 ns
after REF rises), so they are settled well before REF falls and until after the next REF rise.

- With CAL = 1 the input stage keeps EN low at REF's rise (no REF window that cycle).
- After REF falls, the ring runs between synchronised edges of the input stage's flop chain:
  from RT falling to RT2 falling (CALW = 0: one DCO period) or to RT3 falling (CALW = 1: two
  DCO periods), RT2 and RT3 being RT retimed by a third and a fourth flop on CKVT.
- The logic reads such a window's state at the next CKR rise, exactly as a normal conversion:
  the code of a calibration conversion is G(CKR k+1) - G(CKR k) with CAL = 1 set at CKR k.
- K_TDC = G(2) - G(1): the start edge (RT falling) and its path are common to both windows.
- RT, CNT, CKR and DIVO run as in a normal cycle.

## TDC reset (TRST; finding R15)

TRST comes from the logic's REF domain (a REF-clocked synchroniser, active high):
- asserted asynchronously while RSTN is low, and, to re-initialise the TDC after a TDC fault,
  at a REF falling edge;
- released only at a REF falling edge, after at least one whole REF cycle asserted, so the ring
  and its counters always start together, at the next REF rise.

While TRST is high the input stage holds EN low, and the ring is held in its canonical reset
state s_r = 23 (0-nodes pulled down by nfets, 1-nodes up by pfets) with CA = CB = 0. RT, CNT and
CKR run on. No conversion read while TRST was high is used by the loop. The logic does not rely
on which CKR read falls inside the reset: its REF-domain synchroniser acknowledges the release
to the CKR domain through two flops, and the first read after the acknowledge is the baseline
of the next conversion (the two or three conversions after the release are not used).

## Band code (BAND4..BAND0)

Five bits, binary at the DCO's port, each bit switching 2^k unit capacitors onto the ring: the
frequency falls as the code rises (band 0 the fastest, band 31 the slowest; spice/dco.sp). The
logic's band search tries the bits from the top at mid fine code and keeps a trial bit while the
DCO is at or above the target, then ends on whichever of the last band kept (at or above the
target) and the next one (below it) is nearer the target. When no trial is kept (bands 16, 8, 4, 2
and 1 all below the target) it measures band 0 as well and ends on the nearer of bands 0 and 1:
band 0's lowest fine code may lie above a target that band 1 reaches (rtl/lockproc.sv).

## Fine code (FINE8..FINE0; finding R22)

Nine bits, binary at the DCO's port, mid code 256 (0..511), frequency rising with the code. Inside
the DCO, FINE8..FINE5 are decoded to 15 thermometer units of 32 steps each (each unit several
equal devices) and FINE4..FINE0 drive binary-weighted units; the decoder is part of the DCO
block.

## Logic (rtl/, top `iwagro_logic`)

Inputs: CKR, REF, DIVO, RSTN (asynchronous, active low), CNT[5:0], P[30:0], CA[2:0], CB[2:0], and
the register port (APB-style, clocked by REF: PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0];
out PRDATA[31:0], PREADY, PSLVERR; no wait states). Outputs: BAND[4:0], FINE[8:0], CAL, CALW,
KICK, TRST, LOCK, LOL.

Clock domains: CKR (loop, pd, lock process, lockdet), REF (register port, watchdog, KICK, TRST),
DIVO (the timer that clears LOCK when REF stops). Every crossing is a synchroniser or a handshake.

The register map is the register block's (rtl/regs.sv header); the datasheet repeats it.

Register writes and the start: the CKR domain takes the control registers through one handshake;
writes made back to back on the port (PSEL and PWRITE held across them) cross together, two CKR
edges after the burst ends, once the CKR domain runs. The first start of the lock process waits
for CFG.SETTLE CKR cycles after reset, except that a CTRL write into preset mode (MODE 1) starts
it as soon as it arrives. Preset mode has no acquisition gear: the R_R load closes the loop in the
tracking gear, and the phase error the load leaves (anywhere in [-1/2, 1/2) period) is slewed out by
feed-forward, FINE held off its code by phiE0 KNORM / N for N = 4 cycles (more when FINE has not the
room), the tracking gear and lock detection working on phiE less the slew still to come
(docs/notes/loop-preset-align.md). MODE 1 locks only from presets within about 0.15 % of the
target frequency (the codes of a lock at the same supply and temperature); presets 0.23 % off
relock in preset mode without end, so use MODE 0 when stored codes may be stale
(docs/notes/loop-flat-bias-presets.md). Until the first start, the K_TDC that pd divides is
KPRE.KTDC. With the writes PRESET, KPRE and CTRL at REF rises 2, 4 and 6 after reset, the
behavioural loop loads R_R on the conversion of REF cycle 15 (docs/notes/loop-step-inside.md).
