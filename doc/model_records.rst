Records on the model
====================

These records are too long for the transistors, so they run on the real-number
model. Its parameters come from the model bench's closed-loop runs of the whole
circuit, with pga_core simulated from its extracted layout, at each corner. The
records were made by ``make model-records RECORD=1`` (scripts/model_records.tcl).

Model parameters
----------------

Each column comes from ``signoff sim signoff/nisa-pga.toml model --corner CORNER``.

====================== ========== ========== ========== ========== ==========
Figure                 tt         ss_cold    ss_hot     ff_cold    ff_hot    
====================== ========== ========== ========== ========== ==========
settle_transistor_ns   85.21      95.29      110.4      66.65      84.17     
settle_model_ns        84.14      93.8       105.3      66.19      78.5      
settle_error_pct       1.26       1.568      4.65       0.6975     6.732     
settle18_transistor_ns 98.38      111.3      135.6      74.45      112.8     
settle18_model_ns      102        112.5      129.9      78.41      104.3     
settle18_error_pct     3.641      1.023      4.214      5.316      7.515     
gain_0                 0.9998     0.9998     0.9996     0.9998     0.9993    
gain_1                 1.999      1.999      1.999      1.999      1.998     
gain_2                 3.998      3.998      3.997      3.998      3.995     
gain_3                 7.994      7.995      7.989      7.995      7.982     
tau_0_ns               8.628      10.55      11.06      6.491      6.755     
tau_1_ns               11.68      13.45      14.96      8.868      10.37     
tau_2_ns               6.82       10.55      7.975      4.897      6.309     
tau_3_ns               14.27      16.56      18.1       10.85      13.24     
noise_0_nv             24.71      22.08      29.61      20.89      28.85     
noise_1_nv             18.23      16.21      21.83      15.38      21.3      
noise_2_nv             14.58      12.92      17.42      12.3       17.08     
noise_3_nv             12.44      11         14.87      10.47      14.62     
slew_rise_0_v_us       36.02      31.95      33.54      40.26      40.12     
slew_rise_1_v_us       37.79      33.2       33.96      42.41      40.14     
slew_rise_2_v_us       64.49      60.11      49.66      72.92      49.16     
slew_rise_3_v_us       61.47      59.01      46.1       71.1       46.65     
slew_fall_0_v_us       36.03      31.96      33.54      40.26      40.1      
slew_fall_1_v_us       37.8       33.2       33.95      42.41      40.11     
slew_fall_2_v_us       64.47      60.09      49.62      72.89      49.1      
slew_fall_3_v_us       61.44      59         46.04      71.07      46.6      
clip_high_v            1.57       1.424      1.354      1.617      1.305     
clip_low_v             -1.579     -1.441     -1.361     -1.617     -1.308    
vocm_v                 0.8993     0.8917     0.9007     0.8988     0.9061    
====================== ========== ========== ========== ========== ==========

Settling at every gain with input noise
---------------------------------------

Time to settle a 1 V differential output step to 0.1%, the worse of the rising
and falling step, in ns. Quiet is the model without noise. With noise, the input
carries white noise of the density from .noise at 1 MHz (an estimate), and the
worst of seeds 1, 2, 3 is given. The limit of 200 ns holds at every gain.
At 12 and 18 dB, with one Miller unit a side crossed, the output noise is a sizeable
part of the 1 mV band, so the noisy figure there is the last excursion out of the
band in the 500 ns window, not a settling time.

======== ============ ======== ======== ======== ======== ========
Gain     Run          tt       ss_cold  ss_hot   ff_cold  ff_hot  
======== ============ ======== ======== ======== ======== ========
0 dB     quiet        66.3     76.5     81.2     53.0     57.3    
0 dB     noise        67.8     78.4     83.1     54.0     57.7    
6 dB     quiet        84.1     93.8     105.3    66.2     78.5    
6 dB     noise        85.5     100.2    108.0    67.8     80.3    
12 dB    quiet        52.6     69.0     65.8     40.3     66.3    
12 dB    noise        453.4    452.5    460.6    439.4    460.4   
18 dB    quiet        102.0    112.5    129.9    78.4     104.3   
18 dB    noise        460.9    459.8    467.0    459.8    467.1   
======== ============ ======== ======== ======== ======== ========

Long spectrum at 12 dB
----------------------

The model at tt was driven with a 102.2 kHz sine for 1.2 Vpp differential output
at 12 dB, with input noise, and sampled 65536 times at 100 MS/s (67 whole cycles).

========================= ===========
Figure                    Model, tt
========================= ===========
THD, harmonics 2 to 5     -105.9 dBc
HD2                       -107.7 dBc
HD3                       -112.2 dBc
SNDR to 50 MHz            62.3 dB
========================= ===========

The harmonics lie close to the record's noise floor. The model's distortion is
the static compression of the closed-loop transfer at DC, so it leaves out the
fall of the loop gain at 100 kHz, and its THD is lower than the transistors'.
The transistors' own figure is the thd row of the signoff run.

.. image:: model_spectrum.png
