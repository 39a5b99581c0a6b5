# Each case fills the behavioural macro's retention table: every bit retains
# both values down to `lowest`, except the listed weak bits.

[[case]]
name = "nominal"
lowest = 4
guard = 2
expect_fail = 0
expect_lowest = 4
expect_shipped = 6

[[case]]
name = "retains_to_code_0"
lowest = 0
guard = 3
expect_fail = 0
expect_lowest = 0
expect_shipped = 3

[[case]]
name = "fails_at_code_15"
lowest = 16
guard = 1
expect_fail = 1

[[case]]
name = "guard_overflow"
lowest = 11
guard = 5
expect_fail = 1

[[case]]
name = "guard_to_15_exactly"
lowest = 11
guard = 4
expect_fail = 0
expect_lowest = 11
expect_shipped = 15

[[case]]
name = "wake_timeout"
lowest = 4
guard = 1
stuck_not_ready = true
expect_fail = 1

# row 0 bit 0 holds a 1 (stored by the checkerboard) down to code 0 but a 0 only down to code 6
[[case]]
name = "weak_zero_state"
lowest = 2
guard = 1
weak = [{row = 0, bit = 0, value = 0, lowest = 6}]
expect_fail = 0
expect_lowest = 6
expect_shipped = 7

# row 1 bit 0 holds a 0 (stored by the checkerboard) down to code 1 but a 1 only down to code 9
[[case]]
name = "weak_one_state"
lowest = 1
guard = 2
weak = [{row = 1, bit = 0, value = 1, lowest = 9}]
expect_fail = 0
expect_lowest = 9
expect_shipped = 11

# every read of row 3 returns X: the first compare at code 15 must see a wrong word
[[case]]
name = "unknown_word"
lowest = 0
guard = 0
unknown_row = 3
expect_fail = 1

# every read of row 12 returns Z
[[case]]
name = "floating_word"
lowest = 0
guard = 0
floating_row = 12
expect_fail = 1

# reset asserted between clock edges in the middle of the search; the bench checks every
# output before the next edge and then runs the search again from the start
[[case]]
name = "reset_mid_run"
lowest = 4
guard = 2
reset_at = 900
expect_fail = 0
expect_lowest = 4
expect_shipped = 6

# every lowest retaining code that the uniform cases above leave out, each with a guard
# band that keeps the shipped code at or under 15 (codes 12 to 15 reach it exactly)

[[case]]
name = "lowest_1"
lowest = 1
guard = 3
expect_fail = 0
expect_lowest = 1
expect_shipped = 4

[[case]]
name = "lowest_2"
lowest = 2
guard = 1
expect_fail = 0
expect_lowest = 2
expect_shipped = 3

[[case]]
name = "lowest_3"
lowest = 3
guard = 3
expect_fail = 0
expect_lowest = 3
expect_shipped = 6

[[case]]
name = "lowest_5"
lowest = 5
guard = 3
expect_fail = 0
expect_lowest = 5
expect_shipped = 8

[[case]]
name = "lowest_6"
lowest = 6
guard = 1
expect_fail = 0
expect_lowest = 6
expect_shipped = 7

[[case]]
name = "lowest_7"
lowest = 7
guard = 3
expect_fail = 0
expect_lowest = 7
expect_shipped = 10

[[case]]
name = "lowest_8"
lowest = 8
guard = 1
expect_fail = 0
expect_lowest = 8
expect_shipped = 9

[[case]]
name = "lowest_9"
lowest = 9
guard = 3
expect_fail = 0
expect_lowest = 9
expect_shipped = 12

[[case]]
name = "lowest_10"
lowest = 10
guard = 1
expect_fail = 0
expect_lowest = 10
expect_shipped = 11

[[case]]
name = "lowest_12"
lowest = 12
guard = 3
expect_fail = 0
expect_lowest = 12
expect_shipped = 15

[[case]]
name = "lowest_13"
lowest = 13
guard = 2
expect_fail = 0
expect_lowest = 13
expect_shipped = 15

[[case]]
name = "lowest_14"
lowest = 14
guard = 1
expect_fail = 0
expect_lowest = 14
expect_shipped = 15

[[case]]
name = "lowest_15"
lowest = 15
guard = 0
expect_fail = 0
expect_lowest = 15
expect_shipped = 15
