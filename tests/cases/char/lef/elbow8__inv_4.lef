MACRO elbow8__inv_4
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END elbow8__inv_4
