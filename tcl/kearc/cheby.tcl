# Chebyshev poles and sections

namespace eval kearc::cheby {}
