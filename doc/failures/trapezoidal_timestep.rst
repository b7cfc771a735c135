Offset runs stopped under trapezoidal steps
===========================================

**Seen.** With ``method=trap`` in the offset deck, four runs of about 300 stopped
with 'timestep too small' between 2.1 and 2.7 ns, before the first clock edge:
ss_cold sample 10 at commit cc7d56a, ss_hot sample 29 and ss_cold sample 9 at
commit 87927bf, and one group run of ``offset_groups`` at commit ea3e206
(``signoff sim``, extracted folders). The conversion bench never stopped in
seventeen ramps under the same setting.

**Cause.** Not traced. Trapezoidal integration has no damping, and the
mismatch samples shift the latches' start-up; gear steps never stopped in the
first cut's runs.

**Fix.** Both long decks run gear steps with the Sparse solver, which keeps most
of the speed: on 215 ns of the converter at tt, Sparse took 0.84 of KLU's CPU
time with the same codes, against 0.69 for trapezoidal steps.
