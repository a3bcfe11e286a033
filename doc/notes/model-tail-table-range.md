# Model tail table at the fast corner

The first model runs took the tail's current against VCTRL from the tailiv deck as it was, a sweep from
0.2 to 1.4 V. At ff_hot the VCTRL preset is 1.33 V and the loop settles near 1.45 V at code 0, above the
end of the table, where the model holds the last current (4.42 mA). The model's loop then ran VCTRL to
the rail without lowering the tail, and settled at 0.836 V against the transistors' 0.631 V
(amp_error_pct 32.5 at ff_hot).

The tailiv deck now sweeps VCTRL from 0.2 to 2.0 V, past the highest supply, and the model's tables
hold 256 points. The model at ff_hot and code 0 then settles at 0.645 V (2.2% from the transistors).
The tail_range row reads the table at 0.3 V and is unchanged.

Shown by `signoff sim signoff/purtone.toml model --corner ff_hot` before the change and
`signoff sim signoff/purtone.toml model_loop --corner ff_hot` after it.
