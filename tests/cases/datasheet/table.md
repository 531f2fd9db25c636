| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vb spread between the fast and slow HBT cards, compensated over Qd cut out, on the extracted core | at most 0.5 | 0.47304 |  | fast temp=27 | 0.35892 | 0.47304 | met on the schematic |
| sigma of Vb under fixed-seed mismatch at 27 C, on the extracted core | at most 2 | 2.7351 | mV | tt temp=27, sigma of 30 samples | 2.7351 | 2.7351 | missed on the schematic |
| largest collector-emitter voltage of any HBT during and after the supply ramp | at most 1.2 | 1.0132 | V | slow | 0.84155 | 1.0132 | met on the schematic |
| sigma of Vb under fixed-seed mismatch at 105 C | at most 1.5 | 3.5344 | mV | tt temp=105, sigma of 30 samples | 3.5344 | 3.5344 | missed on the schematic (stretch) |
| PTAT current 100 us after a 10 us and after a 1 ms supply ramp: the self-biased core leaves its zero state | at least 0.5 | 0.72399 | uA | slow tramp=10u | 0.72399 | 1.4834 | met on the schematic |
| largest difference of the Verilog-A model's Vb from the transistors, -30 to 105 C, for each M | at most 1.5 |  | mV |  |  |  | not measured |
