# Input current flowed through the OTA sense resistors in power-down

With +0.75 FS applied in power-down, the powerdown bench at tt (schematic) drew 3.6 uA from each input source, although both DAC drivers were off. The reset switches join each summing node to an OTA output, and the OTA's common-mode sense resistors join the two outputs, so the input saw Rin, twice the 83 kOhm sense string and Rin again. The second integrator formed the same path through R2.

Each sense string now reaches the common-mode node through a transmission gate that opens in power-down. The same bench gives 0.047 uA of input current and 0.096 uA of supply current at tt.
