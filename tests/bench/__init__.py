"""Independent Liberty bench (tests only; shares no code with viafinger.char)."""
