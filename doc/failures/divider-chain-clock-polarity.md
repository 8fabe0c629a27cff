# Inverted chain clock made the first cell swallow twice

After the converter was split into two paths, the divider sequence testbench at tt counted 20 where 19 was commanded. The chain path had its pair inputs swapped, so cell 1 ran on the falling edge of the first cell output. Its modin pulse then reached the swallow latch one window late and was caught a second time after the swallow.

The pair inputs are swapped back, so the chain clock is in phase with the first cell output. The counts returned to the commanded values.
