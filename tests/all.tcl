# kearc test suite

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -verbose {start pass skip error} {*}$argv
runAllTests
