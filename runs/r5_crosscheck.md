# Trim fixture against the sweep (R5, R19)

The trim deck, the sweep and the reach bench all run the ring through `benches/ring_fixture.spice`, which instantiates the receiver top `hunil_rx` itself on a silent channel with the sample clock held low. The ring therefore sees the phase detector's input gates, the comparator tail on `pbias` and the top's wire estimates, as in the rx deck. Each of these benches adds the trim logic's input gate on `vco_out` (a `bench_inverter` with 2 fF), as `benches/trim_logic.spice` does.

We compared the trimmed frequency that the trim deck reports with the sweep's frequency at the same code, at the two CI corners where the rx and trim decks had disagreed. Both runs used the schematics of commit b31e89d, one run at a time per corner, from the worktree root:

```
signoff sim signoff/hunil.toml trim  --corner ss_cold --samples 0 -j 1 --out build/trim_ss_cold
signoff sim signoff/hunil.toml trim  --corner ff_hot  --samples 0 -j 1 --out build/trim_ff_hot
signoff sim signoff/hunil.toml sweep --corner ss_cold --samples 0 -j 1 --out build/sweep_ss_cold
signoff sim signoff/hunil.toml sweep --corner ff_hot  --samples 0 -j 1 --out build/sweep_ff_hot
```

The trim deck times 60 periods of `vco_out` after the search with steps of at most 0.3 ns. The sweep times 12 periods of the ring node `ring1` at each code, 200 ns after the code changes, with the same step limit.

| Corner | Searched code | f_trimmed_mhz (trim) | Sweep at that code (MHz) | Difference (MHz) | Sweep at the next code up (MHz) |
|---|---|---|---|---|---|
| ss_cold | 15 | 49.416 | 49.411 | 0.005 | 50.056 |
| ff_hot | 15 | 49.516 | 49.513 | 0.003 | 50.287 |

The two benches agree within 0.005 MHz, far inside one count (0.25 MHz). Both searches ended on the highest code at or below 50 MHz in the sweep, so the code agrees too. The rx deck was not run for this comparison, so its searched code with the new fixture is still to be compared.
