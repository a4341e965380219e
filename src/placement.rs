//! placeholder, written by the placement task
