# Logic bench: the sign of the window fault beyond the dead zone

window_loss_beyond moves the lock point 40 ps beyond the dead zone, pushes every sample outside the window with an offset of two half-windows on the held sample, and clears it after 120 periods, 56 periods after the helper has come back. The offset was positive. The helper's up pulses balance the sampler at a positive error, where the held sample of the previous transconductor was positive, so the offset kept those samples outside. The held sample of the steered transconductor falls with the error, so at the balance, with the error near +33 ps, the offset brought it back inside the window. The monitor declared lock in HANDOVER, the helper was isolated, and as the sampler pulled in from 33 ps, 20 of 32 samples fell outside and lock dropped ("lock dropped after it was declared").

The offset now takes the sign of the held sample's slope at the lock point, which is positive for the previous transconductor and negative for the steered one. With the sign reversed the previous design fails in the same way, and the steered one passes with the error within 40.3 ps. The lock monitor cannot tell an offset on the held sample from a true sample, so the logic is unchanged. Refusing lock while the helper pulses was not taken up, because a lock point just beyond the dead zone balances with the samples inside the window, where it could then neither lock nor show a balance (reasoned, not run).

The previous design's runs with each sign are scratch runs (not kept), the other figures from the bench.

    python3 -m censa.logic_bench --case window_loss_beyond --case window_loss_inside
