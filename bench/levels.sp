* eurypa stepped drive

* Open-circuit differential amplitude of the 100 ohm source, sqrt(8 * 100 ohm * P) for an
* available power P. Level 0 is -20 dBm, then nine levels 1 dB apart from -11.5 to -3.5 dBm,
* each held 0.4 ns from 0.1 ns and reached by a 10 ps ramp.
venv env 0 pwl(0.0000n 0.00000 0.1000n 0.00000 0.1100n 0.08944 0.5000n 0.08944 0.5100n 0.23798 0.9000n 0.23798 0.9100n 0.26702 1.3000n 0.26702 1.3100n 0.29960 1.7000n 0.29960 1.7100n 0.33616 2.1000n 0.33616 2.1100n 0.37718 2.5000n 0.37718 2.5100n 0.42320 2.9000n 0.42320 2.9100n 0.47484 3.3000n 0.47484 3.3100n 0.53278 3.7000n 0.53278 3.7100n 0.59778 4.1000n 0.59778)
