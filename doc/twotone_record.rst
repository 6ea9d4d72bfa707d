==============================================================================
biapa two-tone record: the model's OIP3 against the transistors
==============================================================================

1. Design
---------

The model of biapa (model/biapa_model.sv) is memoryless: its AM-AM and AM-PM
are fitted from single-tone transients at eight levels, and its OIP3 comes
from a two-tone run of the model alone. This record drives the transistor
chain itself with two tones at tt and at ff_cold, the corner of the smallest
margin of the model's OIP3 over its OCP1dB, and compares its third-order
intercept with the model's at one tone level a corner.

2. Testbench
------------

benches/twotone.sp drives rfin with two tones at 2.39 and 2.41 GHz, each of
the same available power, in series behind 50 ohm, and loads rfout with
50 ohm. Both tones and both third-order products (2.37 and 2.43 GHz) lie on a
10 MHz grid, so the transient settles for 30 ns and is measured over one
whole 100 ns period. tcl/post_twotone.tcl takes the four phasors of v(rfout)
with rfmeas::fourier and the intercept with twotone::intercept, the proc that
the model bench uses, from the weaker tone and the stronger product. The
bench is the only bench of records/biapa_twotone.toml, a configuration
outside signoff/ that includes signoff/biapa.toml, so CI does not run it.

The record is made with the following command from the project's root.

.. code-block:: sh

   make twotone-record

The target runs each corner in turn, tt and then ff_cold. It first runs the
model bench (``signoff sim signoff/biapa.toml model --corner CORNER``),
which prints the model's OIP3 and its tone level, 10 dB below the model's
input compression point. It then runs the transistor two-tone bench at the
same tone level (``signoff sim records/biapa_twotone.toml twotone --corner
CORNER --at tone_amp=...``, the tone's open-circuit amplitude), so that both
runs see the same drive.

3. Results
----------

Every figure below comes from ``make twotone-record`` on commit 9d65346 at
tt (1.80 V, 27 C) and ff_cold (1.98 V, -40 C), whose circuit is that of the
clean-clone sign-off run of commit 2e83046, with every transistor block
extracted from its layout (capacitance only) and the passives of the top
level simulated from SPICE. The model's figures are quoted from the model
bench's command.log and the transistors' from the twotone bench's post.log.
OCP1dB is that of the model and of the transistor ladder of the same model
bench run.

The figures of both runs are listed in the following table. Each tone was
-17.12 dBm available at tt and -21.06 dBm at ff_cold, 10 dB below the
model's input compression point (-7.12 and -11.06 dBm, the transistors'
-7.02 and -11.15 dBm).

=========== ============ ========= ========= ========= ========= ===========
Corner      Run          Tone out  IM3       OIP3      OCP1dB    OIP3 less
                         (dBm)     (dBc)     (dBm)     (dBm)     OCP1dB (dB)
=========== ============ ========= ========= ========= ========= ===========
tt          Model        not       -50.69    28.08     11.61     16.47
                         printed
tt          Transistors  2.70      -47.24    26.33     11.66     14.67
ff_cold     Model        not       -39.64    22.67     12.07     10.60
                         printed
ff_cold     Transistors  2.75      -37.91    21.71     12.03     9.68
=========== ============ ========= ========= ========= ========= ===========

At this tone level the model's OIP3 lies 1.75 dB above the transistors' at
tt and 0.96 dB above at ff_cold, so the memoryless model is optimistic there
at both corners. At ff_cold, where the soft compression of the power stage
sets the intercept (doc/failures.rst, note 27), the chain's own OIP3 at this
tone level lies 9.68 dB above its OCP1dB. The model is fitted on
single tones and holds no memory, while the chain's bias and centre-tap
networks can follow a 20 MHz envelope. Which of these sets the difference
was not investigated.

Every intercept of this record holds at its own tone level only, where the
chain's third-order products sit in a shallow minimum. At lower tone levels,
where the products rise 3 dB per dB, two-tone transients of the chain run
outside this record put its own intercept at about its OCP1dB, short of the
9 dB of the stretch row oip3. The model holds the gain and phase of its
lowest fit level below that level, so it shows no third-order products there
and does not show this.

The record on commit d79ddc9, with the present bias point but before the
input balun was retuned, and with tones again 10 dB below the model's input
compression point, gave transistor OIP3 of 26.65 dBm at tt and 21.39 dBm at
ff_cold, 14.98 and 9.47 dB above OCP1dB, against 28.72 and 21.87 dBm from
the model.

The record on commit db2eb78, before the bias change of doc/failures.rst
note 27, gave at tt an OIP3 of 22.07 dBm from the transistors and 23.75 dBm
from the model, with tones of -17.57 dBm available.

Other corners, other tone levels and other tone spacings were not run by
this record.
