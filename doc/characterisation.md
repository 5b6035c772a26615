# Characterisation

The characteriser is not built yet. It will drive ngspice in batch mode on the netlists that `signoff extract` writes, at the three corners of the locked limits file, and follow the kit's Liberty conventions. The rules below bind it from its first version. Each comes from a case in the project's design review, section "Cases from the second review", and has its row in `signoff/pending` until a test holds it.

- Energy and charge. Only delay and slew runs end once the output has passed its last threshold. Runs that measure internal energy or pin charge go on until the input ramp, the output and every internal node have settled, because a rising output into 0.3 pF stopped at 80% has drawn only about 0.8 CV² from the supply. The hand check of energy is made at the largest load, where a short run shows, and not at the smallest.
- Energy through passed inputs. Where an input feeds transmission-gate diffusion, its source is metered too. The energy it delivers, less what its pin capacitance already accounts for, is added to the internal power of the switching pin.
- Drivers of passed inputs. An arc whose output charges from a passed static input is run with that input driven by an extracted `hb_inv_1` instead of an ideal source.
- Domino cells. Data pins get setup to CLK rising and hold to CLK falling, besides their delay arcs.
