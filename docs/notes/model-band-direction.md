# model: band search walked to the fastest band; the logic took BAND as rising in frequency

**Seen.** First `model` run with the logic's full lock sequence (`signoff sim signoff/iwagro.toml
model --corner tt`, run folder build/signoff/iwagro.sim.model/spec/model/tt/fcw12, 2026-12-20): at
FCW 12 (3.0 GHz) band search tried 16, 8, 4, 2, 1 and ended on band 0 (5.69 GHz); K_DCO came out of
a DCO twice too fast, FINE ran to its end in the acquisition gear, LOL rose and the process
restarted six times in 5.2 us; LOCK never rose and the bench stopped ("FCW 12: LOCK never rose").

**Cause.** The DCO's band bank adds capacitance as the code rises, so its frequency falls with
BAND (spice/dco.sp; the model's band table, measured on the transistors: 5.69 GHz at band 0, 2.39 GHz
at band 31). The logic's band search kept a trial bit when the DCO was at or below the target, as
for a frequency that rises with BAND, and the logic bench's plant (rtl/tb/plant.sv) rose with BAND
too, so the logic's own bench could not see it. docs/interfaces.md gave no direction.

**Fix.** The band search keeps a trial bit when the DCO is at or above the target (rtl/lockproc.sv:
err8 = dtheta - 8 FCW); the plant's bands fall with the code at its three corners; the contract
states the direction ("Band code"). With the plant falling, the logic bench gave 41 failures on the
old RTL and none on the new one (`signoff sim signoff/iwagro.toml logic`). The `model` rerun at tt
then chose band 21, 11 and 7 at FCW 12, 16 and 18 (the model table's nearest bands) and locked in
1.202, 1.202 and 1.202 us. These RTL and bench lines belong to the logic; they were changed on the loop
branch because the model cannot lock without them.
