# Model runner: lock taken as held right after a hop

**Seen.** The logic bench's clock-gate case reported that a hop from 4.05 to 2.5 GHz changed no band. Its trace showed the band moving 0.26 µs after the HOP write, but the wait for lock had already ended in the write's own cycle, 12.48 µs.

**Cause.** `locked` falls on the reference edge after the write, so a wait for `locked` high that starts with the write returns at once, and every check after it looked at the old lock.

**Fix.** After a hop you wait for `locked` low and then high (`runner.relock()`). The case then passed, and the lock window scenario uses the same wait.
