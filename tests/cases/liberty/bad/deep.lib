library (poplin_deep) {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
group () {
  depth : 1000;
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
}
