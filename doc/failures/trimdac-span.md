# Trim span short of 60 mV

**Block.** `trimdac`.

**Seen.** +-57 mV at tt, below the +-60 mV required at every corner.

**Cause.** Unit current too small.

**Fix.** Unit current raised, span 82 mV at tt and 85 to 93 mV at ff and ss.
