# arbringswitch datasheet

arbringswitch is a 2.4 GHz transmit/receive SPDT switch for SKY130 with an on-chip calibration of its receive-mode isolation. Limits are the specification's. Figures come from the runs named under each table. Note that every figure and plot below is still the first cut's, from runs of 2026-12-22 on the schematic. The core has since been drawn, the trim bank, tanks and calibration analog redesigned, and every RF row now runs on the extracted core. The README's results table holds the current figures until this datasheet is remade.

## Electrical characteristics

2.4 to 2.5 GHz, 50-ohm ports, worst over the band.

| Parameter | Conditions | Min | tt | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| TX insertion loss, TX to ANT | transmit mode | 1.849 | 1.943 | 2.338 | at most 2.5 | dB |
| TX-mode isolation, ANT to RX | transmit mode | 38.53 | 42.85 | 42.85 | at least 25 | dB |
| RX insertion loss, ANT to RX | receive mode, calibrated code | 2.627 | 2.627 | 3.168 | at most 3.0 | dB |
| RX-mode isolation, ANT to TX | receive mode, calibrated code | 19.88 | 23.28 | 25.15 | at least 20 | dB |
| RX-mode isolation before trim | reset code 4 | 13.55 | 23.33 | 23.33 | printed | dB |
| Gain compression at 20 dBm | 2.45 GHz, TX to ANT | 0.0039 | 0.0039 | 0.0063 | at most 1.0 | dB |
| Gain compression at 24 dBm | 2.45 GHz, TX to ANT | 0.0065 | 0.0065 | 0.0107 | (stretch) at most 1.0 | dB |
| Switching time | tx_en edge to envelope within 1 dB, 0 dBm tones | 6.56 | 6.97 | 7.78 | at most 50 | ns |
| Supply current while calibrating | tt, analog plus logic | | 36.4 | | at most 100 | uA |
| Calibration time | 10 MHz clock | | 3.5 | | | us |
| Calibration trip error | 30 mismatch samples, 0 dBm and -3 dBm tones | -3.09 | -0.03 | 3.97 | -1.5 to 1.5 | dB |

Min and Max are over the four corners tt, ss_cold (1.62 V, -25 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The trip error's tt column is the nominal draw. Rows outside their limit are listed in signoff/pending. Runs: `signoff sim signoff/arbringswitch.toml BENCH --corner CORNER` for sparam_tx, compression, switching and top at each corner, and threshold with its 30 samples at tt, 2026-12-22.

Compression stays in the thousandths of a dB up to 24 dBm because every shunt is on while transmitting. The ring nodes sit within a few tenths of a volt, and the only large-signal element is the shunts' on-resistance. Pads and ESD are not in the netlist, so a real P1dB will be set by them and by the PA.

## Receive mode at every trim code

![receive mode at every trim code, tt](img/sparam_rx_tt.png)

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ANT-TX isolation, tt (dB) | 14.17 | 16.94 | 20.10 | 23.28 | 23.33 | 19.87 | 16.76 | 14.21 |
| ANT-RX loss, tt (dB) | 3.055 | 2.852 | 2.710 | 2.627 | 2.700 | 2.836 | 3.018 | 3.238 |
| ANT-TX isolation, ss_hot (dB) | 23.21 | 23.76 | 19.60 | 16.11 | 13.55 | 11.47 | 9.94 | 8.80 |
| ANT-TX isolation, ff_hot (dB) | 9.62 | 11.05 | 12.83 | 14.85 | 17.35 | 19.88 | 22.50 | 24.07 |

At tt the null is centred between codes 3 and 4, as designed. At the slow corners it moves to code 1 and at ff_hot past code 7, which shows that the trim range must grow before the corners close. Runs: `signoff sim signoff/arbringswitch.toml sparam_rx --corner CORNER` at tt, ss_hot and ff_hot, 2026-12-22.

## Transmit mode

![transmit mode, tt](img/sparam_tx_tt.png)

Run: `make datasheet CORNER=tt` (signoff sim of sparam_tx at tt), 2026-12-22.

## Switching

![switching, tt](img/switching_tt.png)

The receive-to-transmit edge settles in 2.9 ns and the transmit-to-receive edge in 7.0 ns at tt. The slower edge is set by the 7 kohm gate resistors discharging the shunt gates. Run: `make datasheet CORNER=tt` (signoff sim of switching at tt), 2026-12-22.

## Calibration

A calibration starts on a rising edge of cal_start with tx_en low and a tone of 2.45 GHz within 5 MHz at -3 dBm to 0 dBm at tx. The bias starts, then each code gets two clock cycles to settle and one comparator decision. cmp_out reads 1 when the leakage at rx is above the trip, which sits at a TX-to-RX rejection of 21.9 dB (a 4/50 ratio of unit MIM capacitors). The centre of the longest run of passing codes is applied. A refused, aborted, all-pass or no-pass calibration raises cal_err and keeps the previous code.
