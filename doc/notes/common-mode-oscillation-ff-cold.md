# Common-mode oscillation at ff_cold in the package

## Failure

With the VDDA decoupling of `package-decoupling.md` in place and the pre-driver's tanks still tied to VDDA (revision fceabbc), the drive bench met every row at tt, ss_hot, ss_cold and ff_hot, but gave no figure at ff_cold. The measure rejected the record because the output power moved 5.73 dB between two cycles near 344 ns. The quiet bench at ff_cold read -114.3 dBm on the same revision, so the chain was stable without drive.

The waveforms showed a common-mode oscillation at 1.587 GHz that had taken over the chain. Both outputs swung about 1.1 V at 1.587 GHz in phase, while the differential output at 1.75 GHz fell to a few mV. The same tone stood on GP (556 mV), TP (719 mV), VCAS (319 mV), VDDA against VSS (120 mV) and VSS against the board (85 mV).

## Cause

Under drive the output stage conducts in every cycle, so it has common-mode gain that the quiet bench does not see. Its common-mode current flows through the chokes into VDDA, where about 3 ohm of decoupling turns it into a ripple. With the tanks on VDDA, that ripple moves the top of both tanks, and through the coupling MIMs both output gates, which closes a common-mode loop around the output stage near the tanks' resonance. The loop gain is highest at ff_cold.

Each of these runs is the ff_cold drive deck that `signoff sim` wrote, run again with ngspice after one change and read with `python3 -m measure drive`.

| Change | Result |
| --- | --- |
| none | unsettled, 5.73 dB a cycle |
| package wires at 1 pH | 13.52 dBm |
| ground wire alone at 1 pH | 13.53 dBm |
| cascode gates back on VDDA | unsettled, 9.35 dB a cycle |
| input termination split into two 50 ohm halves to VSS | unsettled, 0.56 dB a cycle, 1.600 GHz still at 621 mV on each output |
| split termination, RF source returned to the chip's VSS | unsettled, 0.57 dB a cycle |
| split termination, tanks on an ideal 1.98 V source to VSS | 13.51 dBm |
| tanks fed from VDDA through 5 ohm onto their 10.9 pF | 13.50 dBm |
| tanks fed from VDDA through 10 ohm onto their 10.9 pF | 13.50 dBm |
| the same, 2 nH on each supply and 1 nH on VSS | 13.48 dBm |

The input's reference to the board is not the loop, because returning the RF source to the chip's VSS leaves the oscillation in place. The cascode-gate bias is not the loop either. The tanks' supply is.

## Fix

The tanks are fed from VDDA through 10 ohm (res_high_po, W 50, L 0.3) onto their own six MIMs (10.9 pF), which filter the ripple with a corner at 1.45 GHz. The drive bench then reads 13.50 dBm at ff_cold (revision 278204f), and every other corner keeps its figures within 0.01 dB. 5 ohm was also enough at ff_cold, and 10 ohm was kept for the 2 nH wire.

On revision 1818cba, with the pre-driver's larger bias and 10.5 nH tanks, the tanks hung straight on VDDA no longer oscillate at ff_cold (13.25 dBm, settled; `package-decoupling.md`). The feed is kept.
