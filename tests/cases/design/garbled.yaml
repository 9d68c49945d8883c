name: dac10
bits: [10
