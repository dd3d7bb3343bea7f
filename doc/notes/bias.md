# Bias notes

## Design

The bench's 50 uA enters a 20/2 nfet_01v8 diode at iref (about 0.75 V). Two 8/2 copies sink 20 uA each, one from the PMOS mirror's reference branch and one from its cascode bias diode. Every leg is a 40/1 pfet_01v8 mirror device under a 40/0.5 cascode. The cascode bias diode is one eighth of the mirror's width, so the mirror device keeps about one Vdsat of margin.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| leg current at 0.4 V (uA) | 19.94 | 19.98 | 20.04 |
| change from 0.4 to 1.0 V | -0.05 % | -0.05 % | -0.07 % |
| supply current without iref (uA) | 159 | 159 | 159 |

These figures come from a scratch deck with the bias cell alone (schematic), 50 uA behind 1 kohm in series at iref and the legs held by voltage sources.

## Design failures

- **Narrow PMOS lost the legs' current.** The first cell used 8/2 PMOS mirrors and a 1/2 cascode bias diode. The pfet_01v8 threshold is near 1 V, so the mirror gate sat at 0.42 V and the bias diode at 0.11 V, and the legs gave 17.1 uA. We widened the mirror to 40/1, the cascode to 40/0.5 and the bias diode to 5/1, and the legs came within 0.3 % of 20 uA.
