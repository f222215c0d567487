# Control logic: a stale lock after the reference returns

In the reference-loss case of the logic bench, lock rose again for a few divider periods when the reference came back, and the bench's relock check passed on that stale flag. The divider domain drives lock from a synchronised copy of the reference domain's locked state. That domain stops with the reference, locked still set, so as soon as the divider domain saw reference edges again it cleared its missing-reference state and passed the old locked state to the pin until the reference domain had seen the loss and restarted.

The divider domain now keeps a ref_gone state from the loss until the reference domain has echoed it back and dropped locked. Lock is held low while it is set, and the reference domain restarts the calibration from the synchronised ref_gone, which can no longer clear before the reference domain has seen it. The bench's relock check now also refuses a lock that rises outside the handover, sampler, locked or recover states.

    python3 -m censa.logic_bench --case ref_removed_n32 --case ref_removed_n24
