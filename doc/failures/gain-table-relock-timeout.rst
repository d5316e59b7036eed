Relock timeout shorter than the lock claim
==========================================

What was seen
-------------

After the gain table was regenerated for the new gm pump, the logic bench's standby exits failed at every
corner: the helper came back on during the exit, and lock was not claimed within 264 periods. The table's
relock timeout had fallen from 382 to 139 reference cycles.

Cause
-----

The table set the relock timeout to twice the model's worst relock (1400 ns, 70 cycles). The sequencer
counts that timeout in acquire, relock and wake until lock is claimed, and the lock monitor claims lock only
after 128 good samples, so a loop that relocked in 60 cycles still timed out before its claim and handed
back to the FLL. The former timeout was long enough only because an older model's relock was slow.

Fix
---

The timeout now adds the lock monitor's 128 cycles (LOCK_CLAIM_CYCLES in the table generator, checked
against the RTL's LOCK_CYCLES by a test): 267 cycles. The standby exits at typical and slow corners pass
again in the logic bench; those at the fast corner still fail on the lock detector's window (pending list).
