# Wake-up delayed by the op-amp bias filters

With 300 kΩ and 1.8 pF filters on the tail and sink gates, the first held value came within 0.2 mV of its final value only after 3.6 µs at tt and 3.1 µs at ss_cold (startup deck, against 1.1 µs without filters). The filter resistors were cut to 100 kΩ for the sink and 50 kΩ for the tail, which gives 1.6 µs at tt and ff_hot and 2.1 µs at ss_cold for 2 µV more hold noise at ff_hot.
