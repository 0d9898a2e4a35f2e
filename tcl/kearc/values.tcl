# Component values

namespace eval kearc::values {}
