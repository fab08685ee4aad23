/* a Liberty file with text after the library's end */
library (broken) {
  time_unit : "1ns";
}
}
