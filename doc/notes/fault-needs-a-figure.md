# A planted fault that voided its row instead of failing it

The fault clkmon_pin_enable wires the clock monitor to the EN pin instead of the internal enable, so a lost
bias leaves NOCLK low. In the CI run of commit c1bba62 the biasloss measurement then exited with an error,
because NOCLK never rose, and signoff counted the row as unmeasured rather than as failed. The fault was
reported as not caught.

The biasloss run now lasts 420 ns after the loss, and a NOCLK that is still low at the end reads the
run's length after the loss, a lower bound that lies above the row's 400 ns. With the fault planted by
hand in a copy, noclk_after_loss reads 420 ns at ss_cold and the row fails
(`signoff sim signoff/purtone.toml biasloss --corner ss_cold --samples 0 --at missing=0`). The rows on the
bias missing from the start were split from the lost bias, so the fault reruns four runs instead of eight.
