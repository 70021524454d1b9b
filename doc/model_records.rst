Records on the model
====================

These records are too long for the transistors, so they run on the real-number
model. Its parameters come from the model bench's closed-loop runs of the whole
circuit, with pga_core simulated from its extracted layout, at each corner. The
records were made by ``make model-records`` (scripts/model_records.tcl).

Model parameters
----------------

Each column comes from ``signoff sim signoff/nisa-pga.toml model --corner CORNER``.

====================== ========== ========== ========== ========== ==========
Figure                 tt         ss_cold    ss_hot     ff_cold    ff_hot    
====================== ========== ========== ========== ========== ==========
settle_transistor_ns   83.8       93.89      110.6      65.59      85.38     
settle_model_ns        83.45      92.75      104.2      65.86      78.67     
settle_error_pct       0.4148     1.212      5.75       0.4141     7.859     
gain_0                 0.9997     0.9997     0.9991     0.9998     0.9993    
gain_1                 1.999      1.999      1.998      2          1.998     
gain_2                 3.998      3.998      3.994      3.999      3.994     
gain_3                 7.994      7.992      7.978      7.995      7.98      
tau_0_ns               8.135      9.859      9.997      6.237      6.366     
tau_1_ns               11.32      12.93      14.25      8.669      10.13     
tau_2_ns               18.03      19.37      23.05      13.84      17.89     
tau_3_ns               31.57      32.47      40.64      24.27      33.31     
noise_0_nv             25.21      22.45      30.14      21.31      29.44     
noise_1_nv             18.59      16.49      22.22      15.69      21.75     
noise_2_nv             14.89      13.16      17.76      12.56      17.48     
noise_3_nv             12.73      11.23      15.2       10.71      15.03     
slew_v_us              35.44      31.01      30.01      40.71      37.04     
clip_high_v            1.532      1.386      1.304      1.62       1.263     
clip_low_v             -1.542     -1.404     -1.311     -1.619     -1.267    
vocm_v                 0.8942     0.8916     0.897      0.8917     0.9002    
====================== ========== ========== ========== ========== ==========

Settling at every gain with input noise
---------------------------------------

Time to settle a 1 V differential output step to 0.1%, the worse of the rising
and falling step, in ns. Quiet is the model without noise. With noise, the input
carries white noise of the density from .noise at 1 MHz (an estimate), and the
worst of seeds 1, 2, 3 is given. The limit of 200 ns binds the 6 dB setting only.
At 18 dB the output noise is a sizeable part of the 1 mV band, so the noisy
figure there is the last excursion out of the band in the 500 ns window, not a
settling time.

======== ============ ======== ======== ======== ======== ========
Gain     Run          tt       ss_cold  ss_hot   ff_cold  ff_hot  
======== ============ ======== ======== ======== ======== ========
0 dB     quiet        64.8     74.4     79.2     51.8     57.4    
0 dB     noise        67.2     77.1     80.4     52.6     57.8    
6 dB     quiet        83.4     92.8     104.2    65.9     78.7    
6 dB     noise        85.3     97.3     107.5    67.5     80.3    
12 dB    quiet        125.6    133.3    159.8    97.7     126.8   
12 dB    noise        134.0    153.8    186.7    102.1    136.4   
18 dB    quiet        217.2    221.2    279.4    167.2    231.4   
18 dB    noise        454.2    453.5    454.7    453.5    454.9   
======== ============ ======== ======== ======== ======== ========

Long spectrum at 12 dB
----------------------

The model at tt was driven with a 102.2 kHz sine for 1.2 Vpp differential output
at 12 dB, with input noise, and sampled 65536 times at 100 MS/s (67 whole cycles).

========================= ===========
Figure                    Model, tt
========================= ===========
THD, harmonics 2 to 5     -103.2 dBc
HD2                       -105.0 dBc
HD3                       -111.2 dBc
SNDR to 50 MHz            64.3 dB
========================= ===========

The harmonics lie close to the record's noise floor. The model's distortion is
the static compression of the closed-loop transfer at DC, so it leaves out the
fall of the loop gain at 100 kHz, and its THD is lower than the transistors'.
The transistors' own figure is the thd row of the signoff run.

.. image:: model_spectrum.png
