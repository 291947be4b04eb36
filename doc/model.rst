Statistical eye model
=====================

The model estimates the vertical margin of the lane at an error rate of
1e-12 from block results that ngspice makes at one corner. It samples the
pulse response of every slicer input, adds the two aggressors' crosstalk at
their worst phase, convolves the intersymbol interference into a probability
density, adds Gaussian noise and jitter, and finds where each slicer's error
rate reaches 1e-12. It also writes the parameters of the sampled front-end
model that the logic trains around. The package is ``model/eyemodel`` and is
built on NumPy, SciPy and scikit-rf.

Running it
----------

You run the model on a block results directory from the ``model`` directory,
with the project's Python environment::

    cd model
    ../.venv/bin/python -m eyemodel BLOCKDIR [--trained-at OTHER_BLOCKDIR]
    ../.venv/bin/python -m eyemodel BLOCKDIR --trained CODES

From another directory, put ``model`` on ``PYTHONPATH`` instead. Progress
goes to standard error and figures to standard output, one
``name = number`` a line. The model writes ``BLOCKDIR/frontend.params`` and
exits non-zero on any missing or garbled input or on a failed channel check.
With ``--trained-at`` it also prints the margin at BLOCKDIR's power with
thresholds trained at the other directory's power, and both directories must
come from the same corner. With ``--trained`` it reads the codes, the drawn
offsets and the margin scan that the logic bench wrote to ``CODES`` after
training around ``BLOCKDIR/frontend.params``, prints only the figures at
those codes (see below) and leaves ``frontend.params`` as it is.

The tests run with ``make model``, which calls
``.venv/bin/python -m pytest -q tests/model``. CI creates ``.venv`` and
installs ``numpy``, ``scipy``, ``scikit-rf`` and ``pytest`` into it. The
tests generate synthetic block results with
``tests/cases/model/make_blocks.py``, a linear front end of known poles and
zeros that you can also run by hand to try the model::

    .venv/bin/python tests/cases/model/make_blocks.py /tmp/blocks
    cd model && ../.venv/bin/python -m eyemodel /tmp/blocks

Inputs
------

The block results directory holds ngspice ``wrdata`` tables, each with a
header line of names and the scale (time or frequency) in the first column.

========================  ==============================================================
file                      contents
========================  ==============================================================
``blocks.txt``            ``name = value`` lines: corner, OMA, UI, launch times, codes,
                          the slicer's measured sampling window, noise and dead
                          zone and the run folder that measured them (see Slicer
                          figures), mismatch sigmas, DAC steps, each slicer
                          input's slope and level at its own decision point, mean
                          filter time constant, sampling jitter, and the lane's
                          victim pattern (``pattern_seed``, ``lead_in_symbols``,
                          ``compared_symbols``)
``pulse.txt``             every tap and ``ref`` at each CTLE code for one symbol raised
                          by OMA/3 over the mean
``aggressor.txt``         every tap and ``ref`` for one aggressor symbol coupled through
                          15 fF
``noise.txt``             output noise density of each main tap with the main chain at
                          that tap's decision point, and of the dummy at the mean
``transfer_mean.txt``     real and imaginary AC transfer from the victim's photocurrent
                          to ``ref`` less each tap at each CTLE code, front end at the
                          mean (columns ``reTT_C`` and ``imTT_C``, TT of 06, 10, 14)
``transfer_point06.txt``  the same for ``out06`` with the anode at 0.6 times the mean
``transfer_point14.txt``  the same for ``out14`` with the anode at 1.4 times the mean
``channel_ac.txt``        real and imaginary S21 of the channel
``channel_pulse.txt``     the channel's input and output for one 1 V symbol
========================  ==============================================================

Every table must have every column, at least 8 rows, a strictly rising scale
and finite numbers in every field. The pulse record must reach four UI past
the launch. The channel's AC analysis must start at or below 1 / (2 T),
where T is the length of the channel pulse record (50 MHz for 10 ns), and
reach at least 50 GHz, because the S21 is cut off above its last frequency
and a cut at 10 GHz alone leaves 3 % of error on the 680 MHz pole with
20 ps edges. The three transfer tables must share their frequencies, and the
transfer at the mean must not vanish at any of them.

The slicer's entries in ``blocks.txt`` are these. Each must be there, and a
missing or garbled one stops the model.

==========================  ===========================================================
name                        meaning
==========================  ===========================================================
``sampling_window``         delay from where an input step counts 0.9 of its DC
                            weight to where it counts 0.1, in s, shorter than a UI
``slicer_noise_rms_mv``     the slicer's input-referred noise, rms, positive
``slicer_noise_error_mv``   that figure's standard error from the probit fit
``slicer_noise_decisions``  decisions the fit used, a whole count
``dead_zone_mv``            input on either side of the threshold that the slicer
                            does not resolve in its evaluation phase, not negative
``slicer_figures_run``      the run folder whose deck measured the four above
==========================  ===========================================================

The lane bench's transfer deck makes the transfer tables in one run of about
11 CPU seconds at tt: four front ends, one a CTLE code, loaded like the pulse
deck's, each with a bench current source at ``pd_bias`` that holds the sense,
and so the mirror and the dummy, at the mean while the anode moves to an
outer decision point. The AC analysis runs from 10 MHz to 20 GHz.

Outputs
-------

==========================================  ========================================================================================
figure                                      meaning
==========================================  ========================================================================================
``channel_pulse_error_pct``                 largest difference of the channel's pulse from its S21's, in % of the pulse's peak
``sample_phase_ps_codeC``                   cursor instant after the launch at CTLE code C
``pulse_eye_mv_codeC``                      peak-distortion eye of the worst level, no crosstalk
``model_inner_eye_mv_codeC``                the same with both aggressors at their worst phase
``margin_mv_codeC``                         worst slicer's margin at 1e-12
``first_post_cursor_at_mean_codeC_levelL``  first post-cursor over the cursor of level L's pulse about the mean, at code C's instant
``first_post_cursor_codeC_levelL``          the same about level L's decision point
``model_centre_mv_codeC_slicerN``           centre of slicer N's eye over its phase's share of the lane's symbols, aggressors included, ref less tap, coarse code 0
``ctle_code_model``                         code with the largest margin
``sample_phase_ps``                         cursor instant after the launch at that code
``aggressor_phase_ps``                      aggressor launch after the victim's at that code
``jitter_rms_ps``                           sampling jitter assumed
``slicer_window_ps``                        the slicer's measured 90 to 10 % sampling window
``aperture_window_ps``                      rectangular window that the noise passes through, ``slicer_window_ps`` / 0.8
``slicer_noise_mv``                         the slicer's measured noise, rms
``slicer_noise_error_mv``                   its standard error
``slicer_noise_decisions``                  decisions behind it
``dead_zone_mv``                            the slicer's measured dead zone, counted as errors
``spacing_mv_slicerN``                      cursor of slicer N, one symbol step
``crosstalk_pct_slicerN``                   eye closure by both aggressors in % of the spacing
``inner_eye_mv_slicerN``                    deterministic inner eye with crosstalk, no noise
``noise_main_mv_slicerN``                   rms noise of the main chain
``noise_dummy_mv_slicerN``                  rms noise of the dummy chain
``noise_slicer_mv_slicerN``                 rms noise of the slicer
``noise_jitter_mv_slicerN``                 rms error from sampling jitter
``noise_mv_slicerN``                        root sum of squares of the four
``margin_mv_slicerN``                       margin at 1e-12
``ber_slicerN``                             error rate at the eye's centre
``worst_slicer``                            slicer with the smallest margin
``model_inner_eye_mv``                      worst slicer's inner eye
``margin_mv``                               worst slicer's margin
``margin_after_power_step_mv_slicerN``      margin with thresholds trained at another power
``margin_after_power_step_mv``              the worst of these
==========================================  ========================================================================================

With ``--trained`` the model prints these figures instead:

==========================================  ========================================================================================
figure                                      meaning
==========================================  ========================================================================================
``trained_ctle_code``                       CTLE code of the training
``trained_failed``                          1 where the training failed in the dark loop
``trained_threshold_mv_slicerN``            slicer N's threshold at the trained codes with the drawn offsets, against its ideal one
``residual_offset_mv_slicerN``              that threshold less the centre of the statistical eye
``margin_trained_mv_slicerN``               margin at 1e-12 at that threshold
``margin_trained_mv``                       the worst of these
``scan_window_words``                       words that the scan counted at each code
``scan_error_ratio``                        one error in the bits that the scan counts at one code
``scan_below_mv_slicerN``                   codes below the trained code without errors, times the slicer LSB
``scan_above_mv_slicerN``                   the same above
``scan_end_below_slicerN``                  1 where the scan reached the range end below without an error
``scan_end_above_slicerN``                  the same above
``model_below_mv_slicerN``                  codes below the trained code that the scan's walk passes at its median, times the slicer LSB
``model_above_mv_slicerN``                  the same upward
``scan_error_mv``                           largest difference between scan and model over slicers and directions
==========================================  ========================================================================================

Slicers 0 to 2 are phase 0 at levels 0.6, 1.0 and 1.4 times the mean, and 3
to 5 are phase 1 in the same order. Both phases see the same pulse, so their
figures are equal. ``frontend.params`` follows the sampled model's format:
six taps a code and level (one precursor), the aggressor taps at the worst
phase, the noise of each slicer with jitter included, the offset of each
level and the sigmas and DAC steps passed through from ``blocks.txt``.

Pulse and sampling phase
------------------------

The slicer input is the tap's voltage less ``ref``, less its value just
before the launch, times the sign that makes the pulse positive (the chains
invert). For a cursor instant t_c the taps are

.. math::

   p_m = p(t_c + m\,\mathrm{UI}),

for every whole UI inside the record, so the precursors reach back to the
record's start. The peak-distortion eye of a level is
:math:`p_0 - 3 \sum_{m \ne 0} |p_m|`, because a symbol spans three steps.
The cursor instant is scanned in 1 ps steps over one UI centred on the peak
of the smallest pulse, and the instant with the widest eye of the worst level
is kept. All three levels of a phase sample at the same instant, because they
share one clock. The taps of
level L are then multiplied by g_L / (sum_m p_m / step), the slope of its
slicer input at its own decision point from the gain deck over the pulse's
own DC gain, because the pulse deck steps the current about the mean, where
an outer level's stage 5 works at another current than at its threshold.

Decision-point correction
-------------------------

The pulse deck raises one symbol over the mean, so every tap's pulse is taken
with the main chain near the mean. Stages 4 and 5 of an outer level run at
another current at that level's own decision point, and their gain and
bandwidth follow it. Each outer level's pulse is therefore moved to its
decision point by the ratio of the two small-signal transfers of the same tap,

.. math::

   p_L(t) = \mathcal{F}^{-1}\left\{ P_L(f)\,
            \frac{H_{L,\mathrm{point}}(f)}{H_{L,\mathrm{mean}}(f)} \right\},

with the ratio scaled to a magnitude of 1 at its lowest frequency (10 MHz),
where the mean filter no longer moves ``ref``, because the DC slope at the
decision point comes from the gain deck. The pulse is resampled on a 1 ps
grid and zero-padded to four times its length before the FFT, so that the
periodic extension does not wrap the filtered tail onto the record's start.
Below the table the ratio is 1, and above it the last value is held, where
the pulse has no energy left. Magnitude and phase are interpolated on a
logarithmic frequency scale. The middle level's decision point is the mean,
so its ratio is 1. The aggressor response passes through the same chain from
``pd_in``, and each outer level's crosstalk gets the ratio of the aggressor's
code. The model prints the first post-cursor over the cursor of every level
and code before and after the correction, at the code's own instant.

Intersymbol interference
------------------------

Slicer L lies between symbols L and L + 1 (0 to 3, each with probability
1/4), and its ideal threshold is the DC input at symbol L + 1/2. Against that
threshold the sample of a cursor symbol a_0 is

.. math::

   y = p_0 \left(a_0 - L - \tfrac12\right)
       + \sum_{m \ne 0} p_m \left(a_m - L - \tfrac12\right)
       + \sum_{k=1}^{2} \sum_m x_m \left(b_{k,m} - \tfrac32\right) + n.

The density of the second term is built on a voltage grid of p_0 / 1000 per
bin by convolving, tap by tap, four equal weights at p_m (a - L - 1/2). Note
that the neighbours enter against L + 1/2, not against zero, so at the top
level a positive tail pulls the whole eye down. The aggressors' crosstalk taps
x_m are added in the same way against their mean symbol, 3/2, once for each
of the two aggressors, which run at the same phase.

Crosstalk
---------

The crosstalk taps are the aggressor response, moved to the level's decision
point and multiplied by the level's slope scale g_L / (sum_m p_m / step),
sampled at t_c - theta + m UI, where theta is the aggressor's launch after
the victim's. Theta is scanned
over one UI in 10 ps steps, and the phase that gives the smallest worst-slicer
margin is kept. The aggressor response is simulated at one CTLE code and
used at every code.

Noise and jitter
----------------

The slicer is taken to average its input over a rectangular window of
length w / 0.8, where w is the slicer's measured sampling window
(``sampling_window``): an input step counts 0.9 of its DC weight when it
arrives w before the delay at which it counts 0.1, and a rectangular window
weighs a step from 90 % to 10 % in 0.8 of its length. Its power gain is
sinc^2(f w / 0.8), so each chain contributes

.. math::

   \sigma_\mathrm{chain}^2 = \int S(f)\, \mathrm{sinc}^2\!\left(\frac{f w}{0.8}\right) df,

with S the squared density of the main tap or the dummy from ``noise.txt``,
integrated by the trapezoid rule over the frequencies of that table. Each
main tap's ``.noise`` runs with the main chain at that tap's decision point
and the sense at the mean, held by the same bench source as in the transfer
deck, and the dummy's at the mean.
The slicer's own noise, ``slicer_noise_rms_mv``, adds in quadrature. Sampling jitter of sigma_t rms
(3 ps) moves the sample by its slope, and with random symbols

.. math::

   \sigma_\mathrm{jitter} = \sigma_t \sqrt{\tfrac54 \sum_m p'(t_c + m\,\mathrm{UI})^2},

where 5/4 is the variance of a symbol in steps. The noise is simulated at one
CTLE code and used at every code.

Error rate and margin
---------------------

With sigma the root sum of squares of all four sources, the upper contour u
is where the upper symbol's cloud, p_0 / 2 plus the neighbours plus noise,
falls below the threshold with probability 1e-12, and the lower contour l is
where the lower symbol's cloud rises above it with the same probability. The
noise is convolved with the neighbours' density by the Gaussian's integral
over each bin, and the contour is interpolated on the logarithm of the tail.
Training centres the threshold between u and l, so the margin of a slicer is
(u - l) / 2. With no interference this is p_0 / 2 - 7.03 sigma.

The slicer does not resolve an input within its dead zone d of the threshold
before its SR latch's window closes, and the model counts such a sample as
an error on either side: at a threshold t the upper symbol errs with
probability P(y < t + d) and the lower with P(y > t - d), the sample within
d of t added to each side's rate once. Each contour therefore moves d towards
the other, and every margin falls by d, the margins at trained codes and the
scan map's rates included. The inner eye is taken without it.

The step of the trim DACs is left out here, and the power step below includes it. The margin is
the smallest over the six slicers, and ``model_inner_eye_mv`` is the worst
slicer's eye with no noise and every neighbour and aggressor at its worst.
Each side's rate is conditional on the adjacent symbol being sent, and the
symbols two steps away are left out.

Eye centre
----------

The lane bench compares each slicer's eye centre with the model's. For every
code and slicer the model forms the samples of the lane's own victim pattern
(``lead_in_symbols`` symbols at the mean, then PRBS7 from ``pattern_seed``,
Gray-mapped as the lane bench does) and of both aggressors' patterns (the
same lead-in, then PRBS7 from ``aggressor_seed_0`` and ``aggressor_seed_1``),
with the decision-point taps of the slicer's level L against its ideal
threshold,

.. math::

   y_n = \sum_m p_m \left(a_{n-m} - L - \tfrac12\right)
       + \sum_{k=1}^{2} \sum_m x_m \left(b_{k,n-m} - \tfrac32\right),

over the symbols of the slicer's phase among the ``compared_symbols``
symbols after the lead-in (phase 0 the even ones, phase 1 the odd ones). The
crosstalk taps x_m are those of the level at its decision-point slope,
sampled at t_c - d + m UI, where d is ``aggressor_delay_ui`` UI, the delay at
which the lane launches its aggressors after the victim. The centre is the
midpoint of the lowest y_n of a symbol above the slicer and the highest of a
symbol at or below it, and ``model_centre_mv_codeC_slicerN`` adds the slicer
input at the ideal threshold, ``threshold_input_mv_L``, so that the figure is
``ref`` less the tap, as the lane measures it. The same samples give the
pattern eye, ``model_pattern_eye_mv_codeC_slicerN``, as the lowest less the
highest.

Over the whole pattern a first post-cursor h_1 moves the centres of levels
0, 1 and 2 by h_1, 0 and -h_1, since PRBS7 holds every pair of symbols. Each
phase sees only half of the symbols, whose extremes differ, so with the slow
corner's bottom taps the two phases' centres differ by about 3 mV. The
aggressors move the centres at tt and 100 uA by -1.0 to +1.0 mV, and other
aggressor seeds move them by up to 1.2 mV more. The lane bench then
subtracts the trained coarse code times the level's coarse LSB, because a
positive coarse code lowers ``ref`` less the tap. That LSB comes from the
chain deck at zero photocurrent. At the decision points the trained codes
move the slicer inputs by 1.09 times as much at 100 uA and 0.57 times at
400 uA (tt), so at 400 uA, with coarse codes of -3, -3 and -6, the
subtraction overstates their shift by 2.5 to 4.1 mV.

The mean filter's ripple and the slicers' kick are not in this centre. The
kick is zero on average, but the lane's sampling instants fall on a
steep part of it, where it moves the lane's centres by +1.1 to +2.6 mV at tt,
-1.6 to -3.4 mV at ff (both at 100 uA) and -7.5 to -10.1 mV at tt and
400 uA. Within 10 ps of the instant that share changes by 0.15 to 0.5 mV a
picosecond (see the design notes).

Channel check
-------------

The channel's S21 is made into a scikit-rf network, resampled onto a uniform
grid from DC, with DC taken as the real part at the lowest analysed frequency
and nothing passed above the highest. Its inverse FFT, on a 1 ps grid with a
period of twice the pulse record, is the impulse response, which is convolved
with the recorded channel input. The largest difference from the recorded
output must stay within 2 % of the output's peak, or the model stops.

Slicer figures
--------------

The lane bench measures the slicer's sampling window, noise and dead zone in
one ngspice run, ``slicer_figures.sp`` in the run folder, in both the
``model`` and the ``lane`` role. A clock from 50 ohm with 40 ps edges drives
one of the lane's clock buffers with its wire and demux load and three
slicers, as in the lane, and each slicer's inputs sit at ``ref``'s level at
that point, each pin through 100 ohm, with nominal devices. The bias node is
held by 30 pF (see the design notes). One transient runs a cycle a clock
period and stops a tenth of a period before each rising edge to read the
three decisions and set the next inputs.

==================  ==================================================================================
figure              how it is measured
==================  ==================================================================================
sampling window     Slicers 0 and 1 find the flip point at code 0 together, each cycle testing a
                    third and two thirds of the interval, in 7 cycles from +-8 mV to 7 uV. Each
                    then holds its input 5 mV below the flip point and adds a step of 5 mV / s, with
                    s 0.9 on slicer 0 and 0.1 on slicer 1, and bisects, in 7 cycles over -20 to
                    400 ps after the source's clock edge, the step's delay at which the decision
                    flips: there the step counts the share s of its DC weight. The window is the
                    difference of the two delays, the 90 to 10 % width of the normalised
                    sensitivity. This width is taken, not an equivalent rectangle, because it is
                    read from two bisections without differentiating the sensitivity, and the
                    model's rectangle of the same 90 to 10 % width is then its noise window.
noise               A ``.noise`` run with the clock held high and slicer 0's integrating nodes held
                    at their reset levels by noiseless conductances, the start of evaluation, gives
                    the differential current noise into the NMOS side's nodes (``xn``, ``xp``: input
                    pair and DAC sinks) and the PMOS side's (``ya``, ``yb``), averaged over 1 to
                    20 GHz. Each of the four nodes of every slicer then gets its own seeded
                    piecewise-linear noise current, a new value every 25 ps from 40 to 340 ps after
                    each clock edge, each pair's two sized to give that pair's density between
                    them. The inputs sit at the flip point plus fixed offsets of 1, 1.5 and 0.5
                    times a guess from the ``.noise`` run and the window, with alternating signs,
                    on slicers 0, 1 and 2, and a probit
                    fit by maximum likelihood of the decisions against the offsets gives sigma and
                    its standard error. Slicers 0 and 1 decide 24 times each and slicer 2, after
                    its own tasks and a cycle to settle at code 0, 16 times: 64 decisions, which
                    gave sigma to 20 % at tt and ff and 27 % at ss at 100 uA in ``.ci/run``. A
                    decision whose latch is still between its levels at the read is left out and
                    counted.
dead zone           The resolve time of a cycle is the time from the clock's rising crossing at
                    the slicers to the first fall of the SR latch's set or reset input through half
                    the supply, and the window closes at the clock's falling crossing. A cycle
                    resolves when that input is the one of its input's sign and falls before the
                    close. At code 0 the points are slicers 0 and 1's search cycles; at full scale
                    (code 63) slicer 2 bisects its own flip point in 13 cycles from +-100 mV to
                    24 uV and then takes inputs of +-3, 1, 0.3 and 0.1 mV about it. Over inputs of
                    0.1 to 5 mV a least-squares line of resolve time against the input's logarithm
                    gives the input whose time reaches the close, and the dead zone at each code
                    is that input or the largest input that did not resolve, whichever is larger.
                    ``dead_zone_mv`` is the larger of the two codes'.
==================  ==================================================================================

The deck runs 39 cycles, 2,931 time points at tt. Run back to back with the
timing deck without its aperture scan, which it replaces in the ``model``
role, it took 22.7 and 30.8 CPU s against that deck's 17.5 and 21.8 CPU s,
and 34.9 CPU s in a ``model`` bench run at tt beside another run (29.2 CPU s
at ss). In the ``lane`` role the timing deck with its scan still places the
clocks, so there the deck adds its whole cost. At
100 uA the ``model`` role measures the blocks again at 400 uA for the power
step, and that second directory takes the first run's slicer figures.

Front-end parameters
--------------------

The sampled model forms each slicer input as sum_j h_{L,j} I_{n-j} - g_ref m - offset_L,
with m the filtered mean. ``gain_ref`` is the middle level's decision-point
slope g_1, and the taps of level L at every code are the pulse at that code's
sampling phase, scaled so that they sum to g_1 / k_L. A steady current of
k_L m then sits exactly on the threshold at any mean, the dark included, and
because the tap chains repeat the main chain's compression, the slope at each
decision point falls as 1 / k_L, which the gain deck's slopes follow within a
few per cent at every corner and power. The offset is the gain deck's
residual,

.. math::

   \mathrm{offset}_L = -v_L(k_L I_\mathrm{mean}),

the slicer input with the photocurrent held at the ideal threshold
(``threshold_input_mv_L``). ``mean_decay`` is exp(-UI / ``mean_tau``). The aggressor taps carry each
level's slope scale at the chosen code. ``slicer_offset_mv`` holds each
slicer's own offset in the lane's conditions, which the model writes as zero
and the model bench fills from its kick deck at the model's CTLE code at 100
and 400 uA, turned into the ``ref`` less tap frame, so that a positive value
raises the slicer's threshold. The lane and scan roles leave it at zero.

An earlier form kept the pulse taps at the mean and put the difference
between the three levels into a fixed offset. At 200 uA that offset was
-105 mV at the bottom level, which the model applied in the dark as well,
so the dark loop drove the coarse DACs to their ends and the light loop
timed out.

Margin after a power step
-------------------------

Chain offsets (one a level, sigma ``chain_sigma_mv_L``) and slicer offsets
(sigma ``slicer_sigma_mv``) are drawn with seed 1. At the training power the
coarse code of each level cancels its chain offset together with the
offset of its phase 0 slicer, on which it is searched, and each slicer's code
then puts its threshold at the centre of its eye. At the received power the
chain offset and the coarse correction scale with the slope of the level's
slicer input at its own decision point (``decision_gain_mv_per_ua_L``)
against the training power, since both lie ahead of stage 5, while the
slicer's offset and its own DAC do not. The systematic threshold error is the
slicer input with the photocurrent held at the ideal threshold
(``threshold_input_mv_L``) at each power. Both come from a DC sweep with the
mean held, because at 400 uA the outer taps are compressed at the mean but not
at their own thresholds. The margin is
the distance from each threshold to the nearer contour of the received eye,
worst over the six slicers. The CTLE code is the one chosen at the training
power.

Margin at trained codes
-----------------------

The logic trains around the sampled front end with nominal devices and with
a fixed-seed draw of chain and slicer offsets, and the margin is judged at
the codes trained on the draw. The model places each slicer's threshold as
the sampled front end does,

.. math::

   t_N = \mathrm{offset}_L + c_L + s_N + k_N + T_L\,\Delta_L + R_N\,\delta,

with the level's offset, the drawn chain offset c_L and slicer offset s_N
from ``CODES``, the slicer's own offset in the lane's conditions k_N
(``slicer_offset_mv``), the coarse code T_L and trim code R_N, and the coarse
and slicer LSBs Delta_L and delta, all but the codes and the draw taken from
``frontend.params``. The statistical eye is taken at the trained CTLE code,
and the margin of slicer N is the distance from t_N to the nearer contour at
1e-12. The residual offset is t_N less the eye's centre. The lane bench
trains with seed 7, prints the worst of these margins as ``margin_mv``,
which the margin rows judge, and the margin with centred thresholds at the
nominal training's CTLE code as ``margin_centred_mv``. It prints the draw's
codes as ``ctle_code_mismatch`` and ``code_mismatch_tap0`` to
``code_mismatch_trim5`` beside the nominal ones (``ctle_code``,
``code_tap0`` and so on), which set up the transistor lane. A draw whose
training fails in the dark loop gives no ``train_word_clocks``, as a time-out
gives none.

Margin scan map
---------------

The logic's margin scan steps each slicer's trim away from its trained code
until it counts an error in a window of W words, and MARGINn holds the codes
that counted none. The scan's error ratio is one error in the 32 W bits
that it counts at one code. A slicer decides the 8 symbols of its phase in
each word, a quarter of them sit on each side of it, and each wrong decision
is one wrong bit of the Gray code, so a bit error ratio rho corresponds to a
mean of the slicer's two conditional error rates of

.. math::

   r = \frac{32\,\rho}{8 \cdot 2 \cdot \tfrac14} = 8 \rho = \frac{1}{4 W},

which makes one error the expected count at that code. At code k of the
walk, with the mean rate r_k of the statistical eye (the neighbours, both
aggressors at their worst phase and the Gaussian noise, as for the margin),
E_k = r_k / r errors are expected, and the walk passes the code without one
with probability exp(-E_k). The model's map is the median reading of that
walk, the number of codes passed before the first code where

.. math::

   \sum_{j \le k} E_j \ge \ln 2 .

A walk that reaches the end of the trim range reads the codes up to it.
The map therefore predicts what the scan reads, and not where the error
rate reaches the scan's ratio. With 128 words on the tt front end at 100 uA
the median reading lies 0.6 to 1.7 mV inside the code where one error is
expected, because every code before that carries its own chance of an
error (see the design notes).

The scan runs on PRBS7, whose period holds 31 symbols of level 0 and 32 of
each other level. The mean filter settles 1.5/127 of a step above the
middle of the levels, which lowers every slicer input by

.. math::

   \Delta v = -\,g_{\mathrm{ref}} \, \frac{1.5}{127} \, \frac{\mathrm{OMA}}{3},

0.56 mV at tt and 0.66 mV at ff at 100 uA (see the design notes). The
training places the thresholds on that pattern, so the map takes the eye
moved by Delta v, from ``gain_ref`` and ``oma_ua`` in ``frontend.params``.
The mean filter's ripple over the pattern (up to 0.4 mV more at tt) is left
out.

The scan's margin in mV is its count of codes times ``slicer_lsb_mv`` from
``frontend.params``, and the map is given in the same steps. A direction
whose scan reached the range end gives only a lower bound, and it differs
from the model only by what the model's reading falls short of it.
``scan_error_mv`` is the largest difference over the six slicers and both
directions. The reading of one direction spreads by about 1 mV (one
standard deviation) from one noise seed to the next at tt with 128 words.

Assumptions
-----------

* The pulse of one symbol over the mean, moved to each outer level's decision
  point by the small-signal transfer ratio, gives each level's shape, and
  each level's taps are scaled to the slope of its slicer input at its own
  decision point (``decision_gain_mv_per_ua_L``), since at high power the
  outer levels are compressed at the mean but not at their thresholds. The
  correction is linear, so it leaves out what the symbol's own swing does to
  the stages. The main chain's noise is taken at each tap's decision point and
  not scaled, and the jitter and crosstalk terms are.
* ``ref`` is the settled mean, so the mean filter's ripple and the PRBS7
  pattern's mean are not in the eye, and neither is slicer kickback. The
  scan map alone adds the pattern's mean.
* The pulse is sampled at one instant, and only the noise sees the
  sampling window, as a rectangle with the measured 90 to 10 % width.
* The slicer's noise, window and dead zone come from one ``model`` bench
  deck at the corner, with nominal devices, trim code 0 for the window and
  noise, and ``ref``'s level at that point; the power step's second
  directory carries the figures of the received power's run.
* The noise and the crosstalk are simulated at one CTLE code each and used
  at every code. Jitter is Gaussian with the rms slope of random data, and
  the crosstalk's own slope is left out.
* The dark loop is modelled at the training power's gains, since the block
  results hold no zero-current operating point.
