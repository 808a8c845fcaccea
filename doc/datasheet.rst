mira-gauge datasheet
====================

mira-gauge is a second-order, 9-level switched-capacitor delta-sigma
modulator in SKY130 for the current and voltage channels of a PMIC fuel
gauge. You clock it at 2.048 MHz and read one signed code from -4 to +4 a
cycle. At an oversampling ratio of 128 the signal band is 8 kHz, where the
model of the circuit reaches an SNDR of 88.2 dB at its worst corner
for a -2 dBFS sine. The input full scale is ±1.0 V differential around
0.8 V, set by references of 1.3 V and 0.3 V. A sinc³ decimation filter
beside it gives 24-bit words at 16 kS/s to 500 S/s, with the first
integrator's offset removed by a calibration or by chopping.

Two delaying, fully differential integrators with PMOS-input folded-cascode
OTAs feed a flash of eight StrongARM comparators. The first feedback DAC has
eight elements, and a tree-structured, dithered, first-order
mismatch-shaping encoder after "A 3.3-V Single-Poly CMOS Audio ADC
Delta-Sigma Modulator with 98-dB Peak SINAD and 105-dB Peak SFDR", section
II.B, chooses which elements carry each code, so that their static mismatch
leaves the band shaped by (1 - z^-1). The noise transfer function is
(1 - z^-1)².

::

   VIN ──►[Cs1]──►(Σ)──► INT1 ──►[Cs2]──►(Σ)──► INT2 ──► FLASH ──T[7:0]──► ENCODER ──SEL[7:0]──► DAC1
                   ▲                       ▲                      │                               │
                   └──────── DAC1 ◄────────┼──────────────────────┼───────────────────────────────┘
                                           └──────── DAC2 ◄───────┘

Pins
----

The analog part is the subcircuit ``modulator`` in ``spice/modulator.sp``.
The encoder is the SystemVerilog module ``encoder`` in ``rtl/encoder.sv``,
which you place beside it as standard cells, and so is the decimation
filter ``decimator`` in ``rtl/decimator.sv``, whose pins are given under
Output words.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog input
     - differential input, ±1.0 V full scale around 0.8 V, sampled on Cs1
       (2 pF a side)
   * - CLK
     - input
     - 2.048 MHz clock, rail to rail
   * - IBIAS
     - input
     - 10 uA bias current into the pin
   * - VREFP, VREFN
     - analog input
     - references, 1.3 V and 0.3 V
   * - VCM
     - analog input
     - common mode, 0.8 V
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - ZERO, SWAP
     - input
     - static logic levels of the first integrator's input multiplexer
       (see Input multiplexer), both low in normal mode
   * - RST_N
     - input
     - asynchronous encoder reset, active low
   * - CODE[3:0]
     - output
     - signed output code, -4 to +4, updated as ENC_CLK rises
   * - T[8:1], ENC_CLK
     - internal
     - flash thermometer and encoder clock, from ``modulator`` to ``encoder``
   * - SEL[7:0], S[8:1]
     - internal
     - element selects from ``encoder``, buffered into ``modulator``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - °C
   * - Clock
     -
     - 2.048
     -
     - MHz
   * - VREFP, VREFN, VCM
     -
     - 1.3, 0.3, 0.8
     -
     - V
   * - Bias current
     -
     - 10
     -
     - uA
   * - Input, differential, full scale
     - -1.0
     -
     - 1.0
     - V
   * - Sine input amplitude, usable range
     -
     -
     - -1
     - dBFS

Like every second-order loop with few levels, the modulator is stable only
below full scale. The model, with each integrator clipped at its OTA's
measured output and its gain following that output, converts sines up to
-0.2 dBFS at tt and ff_cold, -0.1 dBFS at ss_cold and -0.4 dBFS at ss_hot, where
the second integrator reaches the end of its OTA's range. The usable range
is therefore stated as -1 dBFS (0.89 V peak). After an input of +1.2 V for
64 cycles, the loop converts +0.5 V again at once: in the model at every
corner, and on transistors at tt, the first sinc²-weighted mean of 128
codes after the return is within 10 mV of the input, although the codes
stay at +4 for 8 to 13 cycles. The transistor figure, 507.33 mV with 13
codes at +4, comes from ``make overload`` on commit 14cca93 (schematic,
array extracted). No overload detector is needed.

The benches drive the input through 100 Ohm a side, the references through
5 to 10 Ohm and the clock through 100 Ohm with 2 ns edges. The references
are not part of the IP, and their current is not in the power figure.

Timing
------

The clock generator makes two non-overlapping phases from CLK, P1 and P2,
each about 238 ns high, with delayed copies that open the bottom-plate
switches last. The first integrator samples the input during P1 and
integrates during P2. The flash latches as P2 falls, the encoder registers
the thermometer as P1 falls (ENC_CLK rises), and its selects must settle
before the delayed P2 rises. CODE is registered with SEL, so it holds the
decision that the flash latched at the previous fall of P2. The loop bench
holds RST_N low for the first 792 ns with the clock running, and that is
the sequence that was simulated. The integrators' common modes settle
within 17.9 us of the end of a supply ramp at every corner.

Input multiplexer
-----------------

During P1D, Cs1's bottom plates sample one of three inputs, chosen by ZERO
and SWAP. Latches inside ``mux_logic`` take the two levels while P2D holds
every input switch open, so a change acts on the next sample. During P2D
both plates go to VCM in every mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - ZERO
     - SWAP
     - Cs1 P plate on P1D
     - Cs1 N plate on P1D
     - Codes
   * - normal
     - 0
     - 0
     - VINP
     - VINN
     - +x + offset
   * - swap
     - 0
     - 1
     - VINN
     - VINP
     - -x + offset
   * - zero
     - 1
     - either
     - VCM
     - VCM
     - offset

In zero mode the VCM switches stay closed through P1D and no input switch
closes, so the plates never move. Swap mode adds one transmission gate a
side from the other input. The offset that the loop sees is the same in
every mode, apart from the input switches' own charge and leakage, which
``offset_modes`` measures.

Output words
------------

The decimation filter ``decimator`` in ``rtl/decimator.sv`` turns the codes
into 24-bit words and removes the first integrator's offset, either by
calibration or by chopping through the input multiplexer. You place it
beside the encoder as standard cells, clocked by ENC_CLK. It is a sinc³
filter of ratio R, built as a Hogenauer CIC of order 3: three integrators
at 2.048 MHz and three combs at the word rate, in 40-bit two's complement,
whose wrap-around is exact.

.. list-table::
   :header-rows: 1

   * - RATIO
     - R
     - Word rate
     - -3 dB bandwidth
   * - 0
     - 128
     - 16 kS/s
     - 4.24 kHz
   * - 1
     - 256
     - 8 kS/s
     - 2.12 kHz
   * - 2
     - 512
     - 4 kS/s
     - 1.06 kHz
   * - 3
     - 1024
     - 2 kS/s
     - 530 Hz
   * - 4
     - 2048
     - 1 kS/s
     - 265 Hz
   * - 5, 6, 7
     - 4096
     - 500 S/s
     - 133 Hz

The sinc³ response is -11.8 dB at half the word rate and does not reject
what aliases there, so the modulator's whole 8 kHz band is in the codes and
not in the words. Use the codes, with your own filter, where you need it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Description
   * - ENC_CLK, RST_N
     - input
     - 1
     - the encoder's clock and asynchronous reset, active low
   * - CODE
     - input
     - 4
     - the encoder's signed code, -4 to +4
   * - RATIO
     - input
     - 3
     - R = 2^(7 + RATIO), with 6 and 7 read as 5
   * - CHOP
     - input
     - 1
     - chopped mode while high
   * - CALIBRATE
     - input
     - 1
     - a rising edge starts a calibration
   * - OFFSET_LOAD, OFFSET_IN
     - input
     - 1, 24
     - a rising edge of OFFSET_LOAD stores OFFSET_IN, for an offset that
       you keep
   * - ZERO, SWAP
     - output
     - 1, 1
     - the first integrator's input multiplexer
   * - DATA, VALID
     - output
     - 24, 1
     - the word, and a strobe for one clock when it is new
   * - OFFSET_OUT, BUSY, OVERRANGE
     - output
     - 24, 1, 1
     - the stored offset, a calibration in progress, a saturated word

Every input is sampled on the rising edge of ENC_CLK and must meet its
setup and hold time there, so a host in another clock domain synchronizes
RATIO, CHOP, CALIBRATE and OFFSET_LOAD first and holds OFFSET_IN while
OFFSET_LOAD rises. Every output is registered. CODE comes from the encoder's
register, so it is the code of the sample before.

With R = 2^m, the filter's DC gain R³ is a power of two, so the word is
scaled by a shift. A DC input of x volts gives the sum y = 4x·2^(3m), and
the word is y·2^(21 - 3m) rounded half up, so ±1.0 V reads ±2^23 and one
LSB is 119.2 nV. A word beyond ±(2^23 - 1) is held there, and OVERRANGE
is set with it and cleared with the next word that is not.

The filter counts words from a restart. Reset is a restart, and so is
every edge at which the ratio (as read, 6 and 7 as 5) or CHOP differs from
the one in use, and every edge at which a calibration changes ZERO. A
restart sets SWAP low. Word k is taken at the k-th boundary, R edges apart
and the first R edges after the restart, and is the sinc³ sum of the
3R - 2 codes registered at the 3R - 2 edges before the boundary. A change
of ZERO or SWAP acts on the next sample, and that sample's code reaches
the filter 4 edges after the change, so words 1 to 3 after a restart always
hold codes from before it and are never used.

.. list-table::
   :header-rows: 1

   * - Mode
     - Words used
     - Output
   * - normal (CHOP low)
     - every word from k = 4
     - DATA = sat(word - OFFSET_OUT), a word every R edges
   * - chopped (CHOP high)
     - words with k mod 4 = 0 or 1, from k = 4
     - a word every 8R edges, from k = 9
   * - calibration
     - words 4 to 19 with ZERO high, then 3 words with ZERO low
     - no word, BUSY high

In chopped mode SWAP toggles 4 edges before the boundaries of words 5, 9,
13 and so on, so that words 4 and 5 are normal, 6 and 7 straddle the
change and are dropped, 8 and 9 are swapped, 10 and 11 are dropped, and so
on. At each word k = 9, 17, 25 and so on, DATA = sat(round half up of
(a1 + a2 - b1 - b2)/4), where a1 and a2 are words k - 5 and k - 4 and b1
and b2 are words k - 1 and k, all before the offset is subtracted. The
offset cancels in that difference, and OFFSET_OUT is not subtracted.

A rising edge of CALIBRATE while BUSY is low starts a calibration: a
restart with ZERO high and BUSY high. The sum of words 4 to 19, before the
offset is subtracted, divided by 16 and rounded half up (and held within
±(2^23 - 1)) becomes OFFSET_OUT at word 19, where ZERO falls, which is a
restart. BUSY falls at word 3 after it, and the filter goes on in the mode
that CHOP selects, whose first word is the 4th after that restart. A
restart during a calibration (a change of RATIO or CHOP) begins its count
again, with the sum cleared while ZERO is high. An edge at which RATIO,
CHOP or CALIBRATE restarts the count takes no word. CALIBRATE and
OFFSET_LOAD are ignored while BUSY is high, as it was before the edge, so
an OFFSET_LOAD edge together with the CALIBRATE edge that starts a
calibration is taken and later overwritten. A calibration at R = 1024 takes 22 words
(11 ms), and one in chopped mode is followed by the 9 words of the first
chopped word.

Reset clears every register: DATA, OFFSET_OUT and the filter's state are
zero, the outputs low, the ratio in use 0 and CHOP and CALIBRATE as last
read low. A RATIO other than 0 or a high CHOP at the release therefore
restarts the count at the first edge, and a high CALIBRATE starts a
calibration there.

Offset, gain and noise of the words
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model, with its own decimator driving its input multiplexer, gives
these figures in the ``.ci/run`` of commit 29c164b. With the first
integrator's offset set to 5 mV and the model's noise off, the mean word at
zero input reads 0 LSB (0.000 uV) after a calibration at R = 1024 and 0 LSB
when chopped, at every corner, and the stored offset reads 4999.0 to
4999.2 uV. Chopped words at +0.5 and -0.5 V are within 0.05 ppm of normal
words, again with the noise off. The words' SNDR at R = 128 for a -2 dBFS,
1 kHz sine, over 0 to 8 kHz, is 2.3 dB above the codes' SNDR in 8 kHz at
every corner (90.46 dB against 88.19 dB at ss_hot), because sinc³ removes
the noise near 8 kHz.

The noise below is the standard deviation of the words at zero input with
the model's noise on, at ss_hot, the corner with the most noise, over 64
normal or 24 chopped words. It is an estimate, as the model's noise is
(kT/C and the first OTA's flicker and thermal noise from .noise runs).
Noise-free bits are log2(2 V / (6.6 × rms)). The first OTA's flicker noise
sets most of it, so it falls more slowly than the square root of R. A
chopped word comes every 8 words, and chopping removes the offset and the
flicker noise below that rate.

.. list-table::
   :header-rows: 1

   * - R
     - Word rate
     - Normal (uV rms)
     - Noise-free bits
     - Chopped word rate
     - Chopped (uV rms)
     - Noise-free bits
   * - 128
     - 16 kS/s
     - 15.0
     - 14.3
     - 2 kS/s
     - 10.4
     - 14.8
   * - 256
     - 8 kS/s
     - 12.9
     - 14.5
     - 1 kS/s
     - 8.1
     - 15.2
   * - 512
     - 4 kS/s
     - 10.7
     - 14.8
     - 500 S/s
     - 6.0
     - 15.6
   * - 1024
     - 2 kS/s
     - 9.0
     - 15.0
     - 250 S/s
     - 5.8
     - 15.7
   * - 2048
     - 1 kS/s
     - 7.6
     - 15.3
     - 125 S/s
     - 5.2
     - 15.8
   * - 4096
     - 500 S/s
     - 5.7
     - 15.7
     - 62.5 S/s
     - 4.4
     - 16.1

.. image:: words_noise.png

``make plots`` redraws the plot from a sign-off run's folders.

The decimator has 3549 cells of sky130_fd_sc_hd, 378 of them
flip-flops, 34,902 um² of cells on a 104,850 um² die. Routed and timed
at ss, 1.60 V, -40 °C and at ff, 1.95 V, -40 °C with a 5% derate, it keeps
234.8 ns of setup slack and 0.21 ns of hold slack. OpenROAD's
vectorless estimate, with the host's inputs held and CODE toggling on half
the cycles, is 2141 uW at the slow corner and 3196 uW at
the fast one. It overstates the power of the 40-bit adders many times (see
the design notes, where a gate-level estimate gives 73 and 110 uW). This
power is not in the supply power row.

Typical application
-------------------

::

   VINP, VINN ──► modulator ──T, ENC_CLK──► encoder ──CODE──► decimator ──DATA, VALID──► host
                      ▲                        │                 │  ▲
                      └────────SEL─────────────┘                 │  └── RATIO, CHOP, CALIBRATE,
                      └────────ZERO, SWAP────────────────────────┘      OFFSET_LOAD, OFFSET_IN

You clock the modulator at 2.048 MHz on CLK, and the encoder and the
decimator run from its ENC_CLK. The input is switched-capacitor: each side
charges Cs1 (2.03 pF at tt, 1.78 to 2.30 pF over the corners) from VCM
to its input once a cycle, so it draws an average current of
2.048 MHz × Cs1 × (VIN - VCM) and looks like 241 kOhm a side to VCM
at tt (213 to 275 kOhm over the corners). A source of resistance R a side
must settle that charge within P1D, about 230 ns, so R × Cs1 should stay
below 16 ns (8 kOhm) for an error under 1 ppm. The benches drive each
input through 100 Ohm. The references carry the DAC charge. In the loop
bench the average current is 18.3 uA into VREFP and 18.2 uA out of
VREFN at tt (16.4 to 21.0 uA over the corners), and the averages over the
-0.5, 0 and +0.5 V steps differ from their mean by at most 0.08% (the
reference-current rows), so the references' load does not follow the
signal. Their source must also supply the charge that each cycle draws
at the clock edges.

Performance
-----------

Every figure below comes from the ``.ci/run`` of commit 29c164b in a clean
clone. Transistor rows simulate the schematic of every block, with
estimated wire loads, and the DAC unit array drawn and its capacitance
extracted. The stability rows judge each integrator's own network as its
parent builds it, with the loop broken between the network and its OTA.
Model rows come from the real-number model with parameters that the model
bench takes, at the same corner, from decks of the same netlists. The
corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C, resistors and
capacitors high), ss_hot (1.62 V, 85 °C, high) and ff_cold (1.98 V,
-40 °C, low).

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 9 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Mean of 128 codes, -0.5 V step (mV)
     - -510 to -490
     - -500.24
     - -500.24
     - -500.06
     - -500.48
     - schematic, array extracted, ``loop``
   * - Mean of 128 codes, 0 V step (mV)
     - -10 to 10
     - 0.00
     - -0.06
     - 0.00
     - 0.00
     - schematic, array extracted, ``loop``
   * - Mean of 128 codes, +0.5 V step (mV)
     - 490 to 510
     - 500.06
     - 500.18
     - 500.00
     - 500.54
     - schematic, array extracted, ``loop``
   * - count(SEL) against count(T) a cycle earlier, largest difference
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, array extracted, ``loop``
   * - Supply power, references excluded (uW)
     - at most 600, tt
     - 431.9
     - 377.6
     - 390.9
     - 470.7
     - schematic, array extracted, ``loop``
   * - First-integrator settling to 0.05% after a full-scale step (ns)
     - at most 200
     - 128.6
     - 133.9
     - 159.5
     - 100.0
     - schematic, array extracted, ``settle``
   * - Lowest top-plate / summing-node voltage of the first integrator in that step (mV)
     - printed
     - -102.9 / -68.2
     - -95.2 / -56.0
     - -88.3 / -40.8
     - -116.6 / -92.4
     - schematic, array extracted, ``settle``
   * - First-integrator offset before trim, \|mean\| + 3 sigma of 30 samples (mV)
     - at most 5, tt
     - 3.34 (mean 0.00, sigma 1.11)
     -
     -
     -
     - schematic, array extracted, ``offset``
   * - OTA1 phase margin, differential / common mode, worse phase (deg)
     - 60 / 45
     - 69.3 / 75.8
     - 65.6 / 85.4
     - 69.6 / 75.9
     - 66.8 / 76.5
     - schematic, ``integrator1_network`` with ``ota``, loaded by ``integrator2_network``, ``stab1``
   * - OTA2 phase margin, differential / common mode, worse phase (deg)
     - 60 / 45
     - 89.5 / 71.4
     - 91.4 / 73.5
     - 91.4 / 71.1
     - 87.9 / 71.8
     - schematic, ``integrator2_network`` with ``ota2``, ``stab2``
   * - Second-integrator settling error at the flash's latch after a 1 V step (ppm)
     - at most 1000, the project's own
     - 159
     - 140
     - 108
     - 180
     - schematic, ``settle2``
   * - Offset in zero / swap mode against normal mode (uV)
     - within 20, the project's own
     - 0.00 / -0.10
     - 0.13 / -2.13
     - 0.01 / 1.05
     - 0.01 / 0.33
     - schematic, array extracted, ``offset_modes``
   * - VREFP / VREFN current, largest deviation of the three step averages (%)
     - at most 1, the project's own
     - 0.05 / 0.06
     - 0.02 / 0.07
     - 0.03 / 0.08
     - 0.01 / 0.04
     - schematic, array extracted, ``loop``
   * - Start-up to both common modes within 20 mV (us)
     - at most 50
     - 13.6
     - 17.9
     - 13.1
     - 13.1
     - schematic, array extracted, ``startup``
   * - Largest DAC unit deviation from the array mean (%)
     - at most 0.3
     - 0.020
     - 0.018
     - 0.018
     - 0.023
     - extracted array, ``dac_caps``
   * - SNDR, -2 dBFS at 1031.25 Hz, 8 kHz band (dB)
     - at least 80
     - 88.90
     - 90.49
     - 88.19
     - 89.80
     - model
   * - SFDR, worst of 20 seeds of 1% (3 sigma) element mismatch (dB)
     - at least 85
     - 103.15
     - 103.89
     - 98.72
     - 103.69
     - model
   * - SFDR with a thermometer encoder, same seeds (dB)
     - stretch, at least 85
     - 58.10
     - 58.10
     - 58.11
     - 58.19
     - model
   * - Largest stable sine, integrators within 20 dB of their OTA's mid-range gain (dBFS)
     - at least -1.0, the project's own
     - -0.2
     - -0.1
     - -0.4
     - -0.2
     - model
   * - Recovery after +1.2 V for 64 cycles, to a sinc² mean within 10 mV of +0.5 V (cycles)
     - at most 64, the project's own
     - 0
     - 0
     - 0
     - 0
     - model
   * - Words' SNDR at R = 128 over 0 to 8 kHz less the codes' SNDR, same record (dB)
     - at least 0, the project's own
     - 2.29
     - 2.30
     - 2.27
     - 2.34
     - model
   * - Chopped words against normal words at ±0.5 V, R = 1024, noise off, the farther (ppm)
     - within 10, the project's own
     - -0.05
     - 0.05
     - -0.01
     - 0.00
     - model
   * - Mean word at zero input with a 5 mV offset, R = 1024, noise off, calibrated / chopped (uV)
     - within 1, the project's own
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
     - model
   * - Step means, -0.5 / 0 / +0.5 V (mV)
     - agree with the transistors within 5
     - -499.88 / 0.00 / 499.88
     -
     -
     -
     - model
   * - Encoder against the model encoder, differing cycles of 103,001
     - 0, at least 100,000 cycles
     - 0
     -
     -
     -
     - logic, ``encoder_tb``
   * - Encoder unknown output bits after reset
     - 0
     - 0
     -
     -
     -
     - logic, ``encoder_reset``
   * - Encoder setup / hold slack, routed, 5% derate (ns)
     - at least 0
     - 2.43 / 0.19
     -
     -
     -
     - logic, ``encoder_flow``
   * - Encoder route violations
     - 0
     - 0
     -
     -
     -
     - logic, ``encoder_flow``
   * - Decimator against the model's decimator, differing clocks of 1,200,000
     - 0, at least 1,000,000 clocks
     - 0
     -
     -
     -
     - logic, ``decimator_tb``
   * - Decimator unknown output bits after reset
     - 0
     - 0
     -
     -
     -
     - logic, ``decimator_reset``
   * - Decimator setup / hold slack, routed, 5% derate (ns)
     - at least 0
     - 234.78 / 0.21
     -
     -
     -
     - logic, ``decimator_flow``
   * - Decimator route violations
     - 0
     - 0
     -
     -
     -
     - logic, ``decimator_flow``

The stretch rows gate nothing: a model SNDR of 88 dB, and the SFDR that a
plain thermometer encoder would give with the same 20 mismatch seeds (at
least 85 dB). The model's step means are compared with the transistors'
at tt, and agree within 0.36 mV against the 5 mV allowed.

The three step inputs sit on quantizer levels, where the loop hardly moves.
With the last step at +0.31 V, between two levels, the transistor loop
gave a sinc² mean of 309.92 mV at tt and the model 309.92 mV, a
difference under 0.01 mV (``make between`` on commit 83bf01a, schematic and
model).

Model spectrum
--------------

The plot shows the model's output at ss_hot, the corner with the
lowest SNDR, for the mismatch seed on which the thermometer encoder does
worst, with the tree encoder and with a thermometer encoder. The tree
encoder moves the element mismatch out of the band, and the thermometer
encoder leaves it as harmonics of the input.

.. image:: model_spectrum.png

The model's in-band noise at the modulator input, term by term:

.. list-table::
   :header-rows: 1

   * - Term (V², 31.25 Hz to 8 kHz)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - kT/C of Cs1 and DAC1
     - 1.24e-10
     - 0.86e-10
     - 1.31e-10
     - 1.10e-10
   * - OTA1, flicker included
     - 2.96e-10
     - 2.06e-10
     - 3.39e-10
     - 2.35e-10
   * - the rest (second integrator's kT/C)
     - 0.02e-10
     - 0.01e-10
     - 0.02e-10
     - 0.01e-10
   * - sum, and the SNR it allows at -2 dBFS
     - 4.22e-10, 88.7 dB
     - 2.93e-10, 90.3 dB
     - 4.72e-10, 88.2 dB
     - 3.47e-10, 89.6 dB

The model's SNDR in the performance table lies within 0.3 dB of these
SNRs, because noise, not quantization, sets it.

These are estimates. ngspice has no periodic noise analysis, so the kT/C
term is the noise that a .noise run integrates across Cs1 with resistive
switches, and the OTA1 term is the input-referred density of a .noise run of
the first integrator held in its integrating phase, with flicker from
31.25 Hz and the wideband part folded below 1.024 MHz. The ``model`` bench
fails if its .noise run of the Cs1 network misses 2kT/Cs1 by more than 5%.

Transistor loop
---------------

The plot shows the transistor loop's output codes at tt in the loop
bench's three runs, one for each input step, with the encoder running in
Verilator through d_cosim. Each run starts near the steady common modes,
holds the previous step's input for 4 cycles, and averages codes 8 to 135.

.. image:: loop_codes.png

Drawn array
-----------

The DAC unit array holds the eight DAC1 elements of one unit a side and the
eight units a side of Cs1, 250 fF each, in a 4 x 8 core inside a ring of
dummies. Each element's P and N units sit point-symmetric about the centre.
It is DRC clean and matches its schematic in LVS. Extracted, its largest
unit deviation from the array mean is 0.018 to 0.023 % against the 0.3%
allowed, and each unit reads about 1.4% above its schematic value, because
Magic counts the met4 strap over the plate.

.. image:: dac_array.png

Encoder
-------

The encoder has 57 flip-flops and 202 cells of sky130_fd_sc_hd, 2660 um² of
cells on a 7875 um² die. Routed and timed at ss, 1.60 V, -40 °C and at ff,
1.95 V, -40 °C with a 5% derate, it keeps 2.43 ns of setup slack and
0.19 ns of hold slack, and SEL arrives 0.69 ns after ENC_CLK at the fast
corner, inside the 1.23 ns that ff_cold's P2D allows. OpenROAD reports
20.2 uW at the slow corner and 30.0 uW at the fast one, with every input
toggling on half the clock cycles. This power is not in the supply power
row.

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Description
   * - ENC_CLK
     - input
     - 2.048 MHz, rises as P1 falls
   * - RST_N
     - input
     - asynchronous reset: every switching block's state zero,
       SEL = 8'b0101_0101, CODE = 0, LFSR seed 31'h2A6D_1F35
   * - T[7:0]
     - input
     - flash thermometer, changes about 5 ns after P2 falls
   * - SEL[7:0]
     - output
     - element selects of DAC1, registered
   * - CODE[3:0]
     - output
     - count of T minus 4, signed, registered

What is estimated and what is not checked
-----------------------------------------

- Noise is an estimate from .noise runs, as described above. The kit's
  MOSFET models give a conducting switch about 17% less thermal noise than
  its on-resistance would, so the model's kT/C term is taken from a
  resistive copy of the network.
- The model's first-integrator settling error is the residue that the
  ``settle`` deck leaves after a full-scale step, from a copy with 8 warm
  periods instead of the bench's 20, applied as a linear error. Its second integrator's is still estimated from the ``stab2``
  loop crossover, not from ``settle2`` or a transfer deck.
- The model's integrators clip at their OTA's saturated output, and their
  pole error follows the OTA's gain at the present output, both read by
  ``ota_swing`` at the corner. The model has no slewing.
- The transistor loop at tt reads a third harmonic of -81.8 dBc and a
  second of -97.8 dBc for a -2 dBFS, 2 kHz sine (``make sine`` on commit
  3cfdd44, bench options). With bypass off and nothing else changed, the
  same run read -86.3 and -85.7 dBc, so the loop bench's tolerance does
  not resolve harmonics at that level. At a tighter tolerance the first
  integrator also shows a memory of the previous DAC code (about 0.3 mV a
  code at the input at tt). The model carries neither, so its SNDR may be
  optimistic by up to about 8 dB at tt. Both stay open until the
  integrators' charge transfer is measured at a converged tolerance.
- The crossed corners of the design notes were run before the second
  integrator's common-mode feedback was resized, and were not run again.
- The flash thresholds in the model are those of the corner without
  mismatch. Random comparator offsets of 18 to 35 mV (sigma) were measured
  over 30 mismatch samples at tt. ``make model-flash-offsets`` runs the
  model at tt with offsets of 35 mV sigma (seed 3501, from -55.6 to
  +58.5 mV). It gave an SNDR of 88.72 dB against 88.83 dB without them,
  and a worst mismatch SFDR of 101.4 dB against 103.2 dB.
- Only the DAC unit array is drawn. Cf1, the second integrator, the flash,
  the clock generator and the wiring between blocks are schematic with
  estimated wire loads. Until Cf1 is drawn too, the extracted Cs1 is about
  1.4% high against the schematic Cf1, which raises the first integrator's
  coefficient by as much.
- Mismatch of DAC2 and of Cs2 against Cf2 is not in the model.
- The encoder is not in the supply power row, because it is not
  transistors in ngspice. Its power comes from OpenROAD's report.
- The first integrator's offset of 30 mismatch samples is at tt only, as the
  specification asks.
- Clock jitter, reference noise and substrate coupling are not simulated.
- The words' noise is an estimate from the model's noise, over 64 normal
  or 24 chopped words, so each figure is uncertain by about 10 to 15%.
  Their offsets and chopped gain are the model's, with its noise off.
- The decimator drives the multiplexer only in the model. The transistor
  loop runs each mode with ZERO and SWAP held (``make mux``), and the
  three-mode offset deck changes them in one run.
- The decimator's power is OpenROAD's vectorless estimate, which
  overstates it. The gate-level figure in the design notes was made
  outside the project's scripts.
