MACRO elbow8__tap
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 2.720 ;
END elbow8__tap
