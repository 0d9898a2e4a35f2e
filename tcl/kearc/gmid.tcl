# gm/ID tables

namespace eval kearc::gmid {}
