* biquad schematic stand-in of test_noise_table.py
