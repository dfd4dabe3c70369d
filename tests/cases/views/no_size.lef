MACRO x
  CLASS CORE ;
END x
