# Transistor run off frequency at its preset

## Failure

The ten-cycle transistor run of the first loop never locked: at its preset codes the ring ran 0.17 to 0.66% slow at ff, tt and ss (four to five fine LSB). The DCO fit that chose those codes drove the ring output with the outbuf and two small inverters, about a third of what the output carries in the loop.

## Cause

The load was not the cause. The fit deck (`deck_text` in the DCO fit) now drives exactly the loads of the analog top level: the outbuf into its 200 fF tile, the whole divider (word 9, restart low) and the retimer clocked from it, and the wire estimates of the dco, divclk and ckr nets, with their control inputs through kit buffers as in the loop. The heavier load barely moves the frequency, because the ring's output stage isolates the ring. These codes were run at tt with both decks (schematic, `dco_fit.py point`):

| Code | Old load | Loop load | Duty, old to loop load |
|---|---|---|---|
| coarse 0, fine 32 | 1860.956 MHz | 1860.703 MHz | 48.8 to 42.7% |
| coarse 16, fine 32 | 1122.662 MHz | 1122.660 MHz | 48.7 to 46.5% |
| coarse 20, fine 32 | 1015.462 MHz | 1015.455 MHz | 48.7 to 46.8% |

The cause is the start of the run. The DCO fit starts every node at 0 V (`uic`), while the loop decks start from an operating point with one ring node held low. The open bank plates keep the charge of their start for much longer than a run, so the same code settles to another frequency. At tt, coarse 21 and fine 32 run at 990.12 MHz from the fit's start, at 986.49 MHz from the loop's start (steady within 0.03% from the tenth cycle on), and at 979.2 MHz from an operating point with no node held.

## Fix

The loop bench runs the loaded fit deck once more at the preset code, started like the loop, for 50 DCO cycles. It takes the ring's settled frequency, its edge times and the divider delay from that run, and moves the fine preset by the fitted gain. At tt this gave fine 27 in place of 32, and the transistor probe then ran at 989.87 MHz, within 0.03% of the channel. The bench checks the preset once more on the transistor probe's own ring and moves it again if it is a code off.

Note that the loaded deck costs about three times the CPU time of the old one (22.7 s against 7.0 s for the three codes above), and that the DCO's frequency at a code depends on how it was started. The second is a property of the schematic that a drawn DCO should not keep.
