# Colshape model parameters
source = "ideal design at 85 C"
a = 0.1  # second sharing, C2/(C2 + C3); the NTF zero is 1 - a
g = 13.3
gain = 13.3
weights = [128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0]  # bit 7 to bit 0, in LSB-array units
dummy = 1.0  # dummy unit, in LSB-array units
c1_farad = 8e-13  # CDAC top-plate node, F
c2_farad = 1e-13  # sharing capacitor node, F
c3_farad = 9e-13  # integrating capacitor node, F
top_plate_gain = 1.0  # top-plate volts per volt of residue at the input
comparator_noise_volt = 0.0046  # rms per decision at the comparator's main input, V
offset_volt = 0.0  # main-input voltage at which the comparator balances, V
temperature_celsius = 85.0  # temperature, C
