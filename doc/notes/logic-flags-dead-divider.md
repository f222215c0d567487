# Control logic: lock held on a stopped divider clock

With the part locked, a write of enable low stopped the ring on the same reference edge that dropped the reference domain's locked state. lock, lol and ref_lost are flops on clk_div, which stopped with the ring before they could see the change, so lock stayed high on the pin and in STATUS with the part off, and a false lol appeared when the part was enabled again. A ring that stopped while locked left lock, cal_fail and wrong_band all set.

The reference domain now keeps a registered clear, set while enable is low or the ring is disabled, and by a watchdog when the divider count has not moved for 8 reference periods. It resets the divider domain's lock path (lock, lol, ref_lost, the synchronised locked state and the reference watch) at once, and its release passes through a reset synchroniser on clk_div. On a disable the clear rises one reference period before locked falls, so the divider domain never sees a loss and lol stays low. A ring that stops leaves lock and lol low and reports the loss through wrong_band and cal_fail.

    python3 -m censa.logic_bench --case disable_while_locked --case ring_stopped_while_locked
