# Length of the loop's settling run

After every tap got the same 5 fF converter-side wire estimate (fba2ccc), the whole CI run missed lock_tt: the settling run at tt counted 18 reference cycles inside 20 ps at its end, against at least 20. At ss and ff it still counted 20 and more.

Cause: the settling run started at 125.6 ps, entered the 20 ps window 36 cycles after the logic's pfd_en and ended 54 cycles after it, with the error at 9.4 ps and still falling by about 4 % a cycle. It had not settled when it stopped. The heavier taps moved the lock point of band 3 at tt from 0.605 to 0.627 V, a little further from the start point, and the settling run's loop corrects only 4 to 5 % of its error a cycle (about 6 mV of vctrl a cycle at the start, 0.4 ps a cycle at 10 ps), so the entry came late.

Fix: the settling run lasts 130 ns instead of 115 ns, some 66 cycles past pfd_en, as the specification has the run go on until the error has settled. No limit moved: lock_cycles still counts the cycles at the end of the run inside 20 ps.

Open: the settling run corrects about half as much a cycle as the ten transistor cycles (9.0 % at tt) and the model (9.5 %) do at the same lock point. The same deck with a 1.5 ps step in place of 4 ps gave the same errors within 0.1 ps, so the step is not the cause; the behavioural line's table of delay against vctrl and the pump's charge at small errors in that run are the next things to look at.

Runs: `signoff sim signoff/titdll.toml loop --corner tt` (settle_errors.dat and command.log in its run folder); the 1.5 ps step was the same settle.sp rerun by hand with ngspice with its tran step changed.
